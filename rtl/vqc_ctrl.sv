// Start-up, band search and lock detection of the core-clock PLL.
// From enable we hold VCTRL at VMID with the PFD off, so that C1 charges from 0 V while we wait
// for the bias, and then find the bank code by counting CNT against REF, MSB first, and compare
// the two bands that bracket the target and keep the closer one. An end band short of the target at VMID is counted again at
// the lock-range end before the loop is released, and the released loop is watched through LDET
// and the same counter. The band changes only while HOLD is high, so a write of the band
// override or its enable while the loop runs holds the loop again and releases it as after a search.
`timescale 1ns / 1ps

module vqc_ctrl #(
    // Start-up wait after enable, in reference cycles. 314 cycles at 102.5 MHz are 3.06 us,
    // the quiet rail's 2.55 us to within 1% at slow with 20% margin.
    parameter int STARTUP_CYCLES = 314
) (
    input  logic       clk_ref,
    input  logic       clk_cnt,
    input  logic       rst_n,
    input  logic       ldet,
    output logic       en,
    output logic       hold,
    output logic [1:0] vset,
    output logic [3:0] band,
    output logic       pfd_en,
    output logic       locked,
    output logic       lock_lost,
    output logic       search_fail,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata
);

  // timing in reference cycles
  localparam int SETTLE_CYCLES = 16;
  localparam int SHORT_WINDOW = 128;
  localparam int LONG_WINDOW = 256;
  localparam int CLEAN_CYCLES = 64;

  // The count is read this long after the window closes, which covers the
  // gate's synchroniser and the done toggle's way back while CNT runs faster than REF.
  localparam int READ_CYCLES = 6;

  // The end band is counted with the preset moved from VMID to VHI or VLO while C1 follows
  // through the hold path (0.9 us at typ, 1.1 us at ff with wcs passives). C1 only moves towards
  // the preset, so a first count that already reaches the target is final. A count that falls
  // short is taken again from EDGE_SETTLE_CYCLES on, and only that one raises search_fail.
  localparam int EDGE_SETTLE_CYCLES = 320;
  localparam int EDGE_FIRST_CYCLES = EDGE_SETTLE_CYCLES - LONG_WINDOW - READ_CYCLES;

  // A band override applied while the loop runs is held this long before release, so that C1
  // comes back from the old lock voltage to within 7% of VMID at the slowest hold path (1.18 us).
  localparam int RELOCK_CYCLES = 320;

  // counts of CNT (REF times 3)
  localparam logic [11:0] SHORT_NOMINAL = 12'd384;
  localparam logic [11:0] LONG_NOMINAL = 12'd768;
  localparam logic [11:0] LOCK_TOLERANCE = 12'd1;
  localparam logic [11:0] LOSS_ERROR = 12'd3;
  localparam int LOSS_FAULTS = 4;

  // the sequencer's timer counts the start-up and relock waits and the preset settling
  localparam int LONGEST_WAIT = STARTUP_CYCLES > RELOCK_CYCLES ? STARTUP_CYCLES : RELOCK_CYCLES;
  localparam int TIMER_BITS = $clog2(LONGEST_WAIT > SETTLE_CYCLES ? LONGEST_WAIT : SETTLE_CYCLES);
  localparam logic [TIMER_BITS-1:0] STARTUP_LAST = TIMER_BITS'(STARTUP_CYCLES - 1);
  localparam logic [TIMER_BITS-1:0] SETTLE_LAST = TIMER_BITS'(SETTLE_CYCLES - 1);
  localparam logic [TIMER_BITS-1:0] RELOCK_LAST = TIMER_BITS'(RELOCK_CYCLES - 1);

  localparam logic [1:0] VSET_MID = 2'd0;
  localparam logic [1:0] VSET_LO = 2'd1;
  localparam logic [1:0] VSET_HI = 2'd2;

  localparam logic [2:0] ADDR_CTRL = 3'd0;
  localparam logic [2:0] ADDR_BAND_OVR = 3'd1;
  localparam logic [2:0] ADDR_STATUS = 3'd2;
  localparam logic [2:0] ADDR_BAND = 3'd3;
  localparam logic [2:0] ADDR_COUNT_LOW = 3'd4;
  localparam logic [2:0] ADDR_COUNT_HIGH = 3'd5;

  typedef enum logic [2:0] {
    S_OFF    = 3'd0,
    S_WAIT   = 3'd1,
    S_SEARCH = 3'd2,
    S_EDGE   = 3'd3,
    S_PRESET = 3'd4,
    S_TRACK  = 3'd5,
    S_LOCKED = 3'd6,
    S_FAIL   = 3'd7
  } state_t;

  typedef enum logic [1:0] {
    M_IDLE,
    M_SETTLE,
    M_COUNT,
    M_READ
  } phase_t;

  function automatic logic [11:0] distance(input logic [11:0] a, input logic [11:0] b);
    return (a > b) ? a - b : b - a;
  endfunction

  // reset synchronisers, one a domain
  logic [1:0] ref_reset_sync;
  logic [1:0] cnt_reset_sync;
  logic ref_rst_n;
  logic cnt_rst_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) ref_reset_sync <= 2'b00;
    else ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  always_ff @(posedge clk_cnt or negedge rst_n)
    if (!rst_n) cnt_reset_sync <= 2'b00;
    else cnt_reset_sync <= {cnt_reset_sync[0], 1'b1};

  assign ref_rst_n = ref_reset_sync[1];
  assign cnt_rst_n = cnt_reset_sync[1];

  // register block
  logic ctrl_enable;
  logic ctrl_override;
  logic restart;
  logic [3:0] band_override;
  logic [3:0] search_band;
  logic [3:0] seq_band;
  logic [11:0] last_count;
  state_t state;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      ctrl_enable <= 1'b0;
      ctrl_override <= 1'b0;
      restart <= 1'b0;
      band_override <= 4'd0;
    end else begin
      restart <= reg_we && reg_addr == ADDR_CTRL && reg_wdata[1];
      if (reg_we && reg_addr == ADDR_CTRL) begin
        ctrl_enable <= reg_wdata[0];
        ctrl_override <= reg_wdata[2];
      end
      if (reg_we && reg_addr == ADDR_BAND_OVR) band_override <= reg_wdata[3:0];
    end

  // Read data is registered, so it follows reg_addr by one cycle and is
  // defined from reset on whatever the address bus does.
  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) reg_rdata <= 8'd0;
    else
      case (reg_addr)
        ADDR_CTRL:       reg_rdata <= {5'd0, ctrl_override, 1'b0, ctrl_enable};
        ADDR_BAND_OVR:   reg_rdata <= {4'd0, band_override};
        ADDR_STATUS:     reg_rdata <= {1'b0, state, 1'b0, search_fail, lock_lost, locked};
        ADDR_BAND:       reg_rdata <= {4'd0, search_band};
        ADDR_COUNT_LOW:  reg_rdata <= last_count[7:0];
        ADDR_COUNT_HIGH: reg_rdata <= {4'd0, last_count[11:8]};
        default:         reg_rdata <= 8'd0;
      endcase

  // The bank takes its code from the sequencer alone, which sets it only while HOLD is high.
  assign band = seq_band;

  // band override or its enable written, and the wait before the band it asks for is applied
  logic override_written;
  logic override_next;
  logic override_change;
  logic [TIMER_BITS-1:0] relock_last;

  assign override_written = reg_we && !(reg_addr == ADDR_CTRL && reg_wdata[1])
                            && ((reg_addr == ADDR_CTRL && reg_wdata[2] != ctrl_override)
                                || (reg_addr == ADDR_BAND_OVR && ctrl_override));
  assign override_next = (reg_addr == ADDR_CTRL) ? reg_wdata[2] : ctrl_override;
  assign relock_last = override_next ? RELOCK_LAST : SETTLE_LAST;
  assign override_change = override_written && (state == S_SEARCH || state == S_EDGE
                           || state == S_PRESET || state == S_TRACK || state == S_LOCKED);

  // LDET synchroniser and history
  logic [1:0] ldet_sync;
  logic ldet_fault;
  logic [15:0] fault_history;
  logic [4:0] fault_count;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) ldet_sync <= 2'b00;
    else ldet_sync <= {ldet_sync[0], ldet};

  assign ldet_fault = ldet_sync[1];

  always_comb begin
    fault_count = 5'd0;
    for (int i = 0; i < 16; i++) fault_count = fault_count + {4'd0, fault_history[i]};
  end

  // count window, REF side
  phase_t phase;
  logic [8:0] phase_timer;
  logic window;
  logic window_long;
  logic meas_request;
  logic meas_request_long;
  logic meas_request_settle;
  logic meas_done;
  logic [11:0] meas_count;
  logic [1:0] done_sync;
  logic done_seen;
  logic measuring;

  // count window, CNT side
  logic [1:0] gate_sync;
  logic gate_last;
  logic [11:0] cnt_count;
  logic cnt_done;

  assign measuring = state == S_SEARCH || state == S_EDGE || state == S_TRACK || state == S_LOCKED;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) done_sync <= 2'b00;
    else done_sync <= {done_sync[0], cnt_done};

  // The window flop drives the CNT domain directly, so it is set and cleared
  // on the phase changes rather than decoded from the phase.
  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      phase <= M_IDLE;
      phase_timer <= 9'd0;
      window <= 1'b0;
      window_long <= 1'b0;
      meas_done <= 1'b0;
      meas_count <= 12'd0;
      done_seen <= 1'b0;
      last_count <= 12'd0;
    end else begin
      meas_done <= 1'b0;
      if (!measuring) begin
        phase <= M_IDLE;
        window <= 1'b0;
        done_seen <= done_sync[1];
      end else
        case (phase)
          M_IDLE: begin
            done_seen <= done_sync[1];
            if (meas_request) begin
              window_long <= meas_request_long;
              phase_timer <= 9'd0;
              if (meas_request_settle) phase <= M_SETTLE;
              else begin
                phase <= M_COUNT;
                window <= 1'b1;
              end
            end
          end
          M_SETTLE: begin
            done_seen <= done_sync[1];
            if (phase_timer == (state == S_EDGE ? 9'(EDGE_FIRST_CYCLES - 1) : 9'(SETTLE_CYCLES - 1))) begin
              phase_timer <= 9'd0;
              phase <= M_COUNT;
              window <= 1'b1;
            end else phase_timer <= phase_timer + 9'd1;
          end
          M_COUNT:
            if (phase_timer == (window_long ? 9'(LONG_WINDOW - 1) : 9'(SHORT_WINDOW - 1))) begin
              phase_timer <= 9'd0;
              phase <= M_READ;
              window <= 1'b0;
            end else phase_timer <= phase_timer + 9'd1;
          M_READ:
            if (phase_timer == 9'(READ_CYCLES - 1)) begin
              // No toggle back from the CNT side means no CNT edges, so the count reads zero.
              phase <= M_IDLE;
              meas_done <= 1'b1;
              meas_count <= (done_sync[1] != done_seen) ? cnt_count : 12'd0;
              last_count <= (done_sync[1] != done_seen) ? cnt_count : 12'd0;
              done_seen <= done_sync[1];
            end else phase_timer <= phase_timer + 9'd1;
        endcase
    end

  always_ff @(posedge clk_cnt or negedge cnt_rst_n)
    if (!cnt_rst_n) begin
      gate_sync <= 2'b00;
      gate_last <= 1'b0;
      cnt_count <= 12'd0;
      cnt_done <= 1'b0;
    end else begin
      gate_sync <= {gate_sync[0], window};
      gate_last <= gate_sync[1];
      if (gate_sync[1] && !gate_last) cnt_count <= 12'd1;
      else if (gate_sync[1] && cnt_count != 12'hfff) cnt_count <= cnt_count + 12'd1;
      if (!gate_sync[1] && gate_last) cnt_done <= ~cnt_done;
    end

  // sequencer
  logic [TIMER_BITS-1:0] seq_timer;
  logic [TIMER_BITS-1:0] wait_last;
  logic [3:0] kept_code;
  logic [1:0] bit_index;
  logic pair_step;
  logic [3:0] first_band;
  logic [11:0] first_count;
  logic edge_second;
  logic [6:0] clean_count;
  logic window_good;
  logic skip_window;
  logic trial_kept;
  logic edge_short;
  logic [11:0] nominal;
  logic [3:0] chosen;

  assign nominal = window_long ? LONG_NOMINAL : SHORT_NOMINAL;
  assign trial_kept = meas_count >= nominal;
  assign edge_short = (seq_band == 4'd0) ? meas_count < LONG_NOMINAL : meas_count > LONG_NOMINAL;

  // closer of the pair, the band counted first on a tie
  assign chosen = (distance(meas_count, LONG_NOMINAL) < distance(first_count, LONG_NOMINAL))
                  ? seq_band : first_band;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state <= S_OFF;
      en <= 1'b0;
      hold <= 1'b0;
      vset <= VSET_MID;
      pfd_en <= 1'b0;
      locked <= 1'b0;
      lock_lost <= 1'b0;
      search_fail <= 1'b0;
      seq_band <= 4'd0;
      search_band <= 4'd0;
      seq_timer <= '0;
      wait_last <= STARTUP_LAST;
      kept_code <= 4'd0;
      bit_index <= 2'd0;
      pair_step <= 1'b0;
      first_band <= 4'd0;
      first_count <= 12'd0;
      edge_second <= 1'b0;
      clean_count <= 7'd0;
      fault_history <= 16'd0;
      window_good <= 1'b0;
      skip_window <= 1'b0;
      meas_request <= 1'b0;
      meas_request_long <= 1'b0;
      meas_request_settle <= 1'b0;
    end else begin
      meas_request <= 1'b0;

      // lock detector inputs, live only while the PFD runs
      if (pfd_en) begin
        fault_history <= {fault_history[14:0], ldet_fault};
        if (ldet_fault) clean_count <= 7'd0;
        else if (clean_count != 7'(CLEAN_CYCLES)) clean_count <= clean_count + 7'd1;
      end else begin
        fault_history <= 16'd0;
        clean_count <= 7'd0;
      end

      if (!ctrl_enable) begin
        state <= S_OFF;
        en <= 1'b0;
        hold <= 1'b0;
        vset <= VSET_MID;
        pfd_en <= 1'b0;
        locked <= 1'b0;
        lock_lost <= 1'b0;
        search_fail <= 1'b0;
      end else if (restart) begin
        state <= S_WAIT;
        seq_timer <= '0;
        wait_last <= STARTUP_LAST;
        en <= 1'b1;
        hold <= 1'b1;
        vset <= VSET_MID;
        pfd_en <= 1'b0;
        locked <= 1'b0;
        lock_lost <= 1'b0;
        search_fail <= 1'b0;
      end else if (override_change) begin
        // Hold first and apply the band at the end of the wait. An override comes back at
        // VMID after RELOCK_CYCLES, and without it the search runs again at once.
        state <= S_WAIT;
        seq_timer <= '0;
        wait_last <= relock_last;
        hold <= 1'b1;
        vset <= VSET_MID;
        pfd_en <= 1'b0;
        locked <= 1'b0;
      end else
        case (state)
          // HOLD rises with en, because C1 takes about 3 us to charge from 0 V through the
          // hold path and the start-up wait gives that time on the search and override paths.
          S_OFF: begin
            state <= S_WAIT;
            seq_timer <= '0;
            wait_last <= STARTUP_LAST;
            en <= 1'b1;
            hold <= 1'b1;
            vset <= VSET_MID;
          end

          // Bias and oscillator start-up, or C1 back towards VMID for a band override. A write
          // during the wait starts it again so that its end reads the new setting.
          S_WAIT:
            if (override_written) begin
              seq_timer <= '0;
              if (wait_last != STARTUP_LAST) wait_last <= relock_last;
            end else if (seq_timer == wait_last) begin
              if (ctrl_override) begin
                state <= S_PRESET;
                seq_timer <= '0;
                seq_band <= band_override;
              end else begin
                state <= S_SEARCH;
                kept_code <= 4'd0;
                bit_index <= 2'd3;
                pair_step <= 1'b0;
                seq_band <= 4'b1000;
                meas_request <= 1'b1;
                meas_request_long <= 1'b0;
                meas_request_settle <= 1'b1;
              end
            end else seq_timer <= seq_timer + 1'b1;

          // Binary search, MSB first. A higher code adds bank capacitance and
          // lowers the frequency, so a trial that counts at or above nominal
          // keeps its bit. The last bit and the fifth step use the long window
          // because adjacent bands lie only 3 to 5 counts apart in 128 cycles.
          S_SEARCH:
            if (meas_done) begin
              if (!pair_step) begin
                if (bit_index != 2'd0) begin
                  kept_code <= trial_kept ? seq_band : kept_code;
                  seq_band <= (trial_kept ? seq_band : kept_code) | (4'd1 << (bit_index - 2'd1));
                  bit_index <= bit_index - 2'd1;
                  meas_request <= 1'b1;
                  meas_request_long <= bit_index == 2'd1;
                  meas_request_settle <= 1'b1;
                end else if (trial_kept && seq_band == 4'd15) begin
                  // faster than target even in the lowest band: no pair
                  search_band <= 4'd15;
                  state <= S_EDGE;
                  vset <= VSET_LO;
                  edge_second <= 1'b0;
                  meas_request <= 1'b1;
                  meas_request_long <= 1'b1;
                  meas_request_settle <= 1'b1;
                end else begin
                  // fifth step: the other band of the pair kept_code, kept_code + 1
                  first_band <= seq_band;
                  first_count <= meas_count;
                  seq_band <= trial_kept ? seq_band + 4'd1 : kept_code;
                  pair_step <= 1'b1;
                  meas_request <= 1'b1;
                  meas_request_long <= 1'b1;
                  meas_request_settle <= 1'b1;
                end
              end else begin
                seq_band <= chosen;
                search_band <= chosen;
                // Band 15 can only be the pair's first count, which fell below nominal, so it
                // reaches the target from VMID. Band 0 can only be the second, and is counted
                // at VHI only when it fell below nominal too. The chosen band may be the one
                // counted first, so release waits in S_PRESET with the band already applied.
                if (chosen == 4'd0 && meas_count < LONG_NOMINAL) begin
                  state <= S_EDGE;
                  vset <= VSET_HI;
                  edge_second <= 1'b0;
                  meas_request <= 1'b1;
                  meas_request_long <= 1'b1;
                  meas_request_settle <= 1'b1;
                end else begin
                  state <= S_PRESET;
                  seq_timer <= '0;
                end
              end
            end

          // end band counted at the lock-range end it tunes towards
          S_EDGE:
            if (meas_done) begin
              if (edge_short && !edge_second) begin
                // once more, from EDGE_SETTLE_CYCLES after the preset moved
                edge_second <= 1'b1;
                meas_request <= 1'b1;
                meas_request_long <= 1'b1;
                meas_request_settle <= 1'b0;
              end else begin
                vset <= VSET_MID;
                seq_timer <= '0;
                if (edge_short) begin
                  search_fail <= 1'b1;
                  state <= S_FAIL;
                end else state <= S_PRESET;
              end
            end

          // Back to VMID before release. HOLD falls on the edge that enables the PFD. The
          // feedback divider restarts as HOLD falls, so the PFD first compares the next REF
          // edge with an FB edge a fraction of a period from it.
          S_PRESET:
            if (seq_timer == SETTLE_LAST) begin
              state <= S_TRACK;
              hold <= 1'b0;
              pfd_en <= 1'b1;
              skip_window <= 1'b1;
              window_good <= 1'b0;
              meas_request <= 1'b1;
              meas_request_long <= 1'b0;
              meas_request_settle <= 1'b0;
            end else seq_timer <= seq_timer + 1'b1;

          // Windows run back to back after release. The first one is skipped
          // because pull-in moves the frequency during it.
          S_TRACK: begin
            if (meas_done) begin
              skip_window <= 1'b0;
              if (!skip_window) window_good <= distance(meas_count, SHORT_NOMINAL) <= LOCK_TOLERANCE;
              meas_request <= 1'b1;
              meas_request_long <= 1'b0;
              meas_request_settle <= 1'b0;
            end
            if (clean_count == 7'(CLEAN_CYCLES) && window_good) begin
              state <= S_LOCKED;
              locked <= 1'b1;
            end
          end

          S_LOCKED: begin
            if (meas_done) begin
              meas_request <= 1'b1;
              meas_request_long <= 1'b0;
              meas_request_settle <= 1'b0;
            end
            if (fault_count >= 5'(LOSS_FAULTS)
                || (meas_done && distance(meas_count, SHORT_NOMINAL) >= LOSS_ERROR)) begin
              state <= S_TRACK;
              locked <= 1'b0;
              lock_lost <= 1'b1;
              window_good <= 1'b0;
              skip_window <= !meas_done;
            end
          end

          S_FAIL: ;
        endcase
    end

endmodule
