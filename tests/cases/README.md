# Test cases

| File | What it is | Made by |
|---|---|---|
| `loop_nominal.json` | the loop model's parameters as planned, used by the logic bench when it is given none (`loop_nominal.md` explains them) | written by hand |
| `model_planned.json` | the architecture's planned loop (150 MHz/V, 50 uA, 24 kOhm, 22 pF, 1.4 pF, 24 MHz band steps), for the model's tests | written by hand |
| `model_fit_typ.json` | the parameters that the model bench fitted at the typical corner, for the model's replay tests | generated: `loop_parameters.json` from the run folder of `signoff sim signoff/voltquietclock.toml model --corner typ`, copied unchanged |
