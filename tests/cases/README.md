# Test cases

| File | What it is | Made by |
|---|---|---|
| `loop_nominal.json` | the loop model's parameters as planned, used by the logic bench when it is given none (`loop_nominal.md` explains them) | written by hand |
| `model_planned.json` | the architecture's planned loop (150 MHz/V, 50 uA, 24 kOhm, 22 pF, 1.4 pF, 24 MHz band steps), for the model's tests | written by hand |
| `model_fit_typ.json` | the parameters that the model bench fitted at the typical corner, for the model's replay tests | generated: `loop_parameters.json` from the run folder of `signoff sim signoff/voltquietclock.toml model --corner typ` before the split, copied unchanged. The coldstart bench writes the same file now (`signoff sim signoff/voltquietclock.toml coldstart --corner typ`) |
| `flow_timing_slow.log`, `flow_timing_fast.log` | the flow bench's OpenSTA report of the routed logic at one corner, trimmed | generated: `flow/timing.tcl` output from `make flow`, trimmed |
| `flow_timing_negative.log` | the same report with a negative slack | generated: `flow/timing.tcl` output with CNT tightened to 2.0 ns, trimmed |
| `flow_timing_unconstrained.log` | check_setup output that names an unconstrained pin | generated: `flow/timing.tcl` output from an earlier SDC, trimmed |
| `flow_route_clean.log`, `flow_route_violations.log` | the detailed router's log with no violation and with violations | generated: the flow's route log, and `detailed_route -droute_end_iter 1`, trimmed |
| `jitter_noise_good.log` | ngspice noise summaries of two points, with a device line that is not the sum of its sources and rppd source names with spaces | written by hand |
| `jitter_noise_nan.log`, `jitter_noise_missing.log`, `jitter_noise_no_total.log` | the same with a NaN total, without the second point's marker and without the first point's total | written by hand from `jitter_noise_good.log` |
| `datasheet_values.csv` | a few rows of signoff's values table: corners, three reference frequencies, samples and a three-sigma statistic | written by hand from a sign-off run's `spec/values.csv` |
| `datasheet_jitter.log` | the jitter bench's figure lines at typ | generated: `command.log` of a jitter bench run at typ, its figure lines kept |
| `drift_header_125.spice` | a corner header as signoff writes it, typ at 125 C, for the held-band measurement's temperature change | generated: `header.spice` of a run folder of `signoff sim` at typ with `--at temp=125`, copied unchanged |
