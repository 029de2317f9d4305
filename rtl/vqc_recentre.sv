// Re-centring of the band in lock.
// The window comparator flags VCTRL below VLO or above VHI once a REF cycle. While the loop is
// locked, one flag seen for FILTER_CYCLES cycles in a row steps the band by one code towards the
// side that brings VCTRL back to VMID, never past code 0 or 15. The loop stays closed through
// the step, and loss-of-lock detection is blanked for SETTLE_CYCLES while it pulls in.
`timescale 1ns / 1ps

module vqc_recentre #(
    parameter int FILTER_CYCLES = 64,
    parameter int SETTLE_CYCLES = 1024
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       active,
    input  logic       vlow,
    input  logic       vhigh,
    input  logic [3:0] band,
    output logic       step,
    output logic [3:0] step_band,
    output logic       blank
);

  localparam int FILTER_BITS = $clog2(FILTER_CYCLES + 1);
  localparam int SETTLE_BITS = $clog2(SETTLE_CYCLES);
  localparam logic [FILTER_BITS-1:0] FILTER_LAST = FILTER_BITS'(FILTER_CYCLES - 1);
  localparam logic [SETTLE_BITS-1:0] SETTLE_LAST = SETTLE_BITS'(SETTLE_CYCLES - 1);

  logic [FILTER_BITS-1:0] seen;
  logic seen_low;
  logic [SETTLE_BITS-1:0] settle;
  logic one_side;
  logic at_end;

  // Both flags at once is no reading, so it restarts the filter like neither.
  assign one_side = vlow ^ vhigh;

  // A higher code adds bank capacitance and slows the tank, which raises VCTRL in lock.
  assign at_end = vlow ? band == 4'd15 : band == 4'd0;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      seen <= '0;
      seen_low <= 1'b0;
      settle <= '0;
      step <= 1'b0;
      step_band <= 4'd0;
      blank <= 1'b0;
    end else begin
      step <= 1'b0;
      if (!active) begin
        seen <= '0;
        settle <= '0;
        blank <= 1'b0;
      end else if (blank) begin
        seen <= '0;
        if (settle == SETTLE_LAST) blank <= 1'b0;
        else settle <= settle + 1'b1;
      end else if (!one_side) seen <= '0;
      else if (seen != '0 && seen_low != vlow) begin
        seen <= FILTER_BITS'(1);
        seen_low <= vlow;
      end else if (seen == FILTER_LAST) begin
        seen <= '0;
        if (!at_end) begin
          step <= 1'b1;
          step_band <= vlow ? band + 4'd1 : band - 4'd1;
          blank <= 1'b1;
          settle <= '0;
        end
      end else begin
        seen <= seen + 1'b1;
        seen_low <= vlow;
      end
    end

endmodule
