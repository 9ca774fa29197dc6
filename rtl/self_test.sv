// Built-in self-test on clk_div, which runs while the reference is cut.

`timescale 1ps/1ps

module self_test (
  input  logic clk_div,
  input  logic refb,
  input  logic rst_n,
  input  logic start,
  input  logic cal_fail,
  input  logic lock,
  input  logic lol,
  input  logic lor,
  input  logic freq_err,
  output logic force_error,           // to the frequency monitor
  output logic detune,                // to the sequencer
  output logic ref_en,
  output logic done,
  output logic pass
);

  typedef enum logic [3:0] {
    Off, Calibrate, Monitor, MonitorClear, LossOfLock, Relock, CutReference,
    Restore, Recover, Finished
  } step_t;

  localparam logic [13:0] WaitLimit = 14'd12000;  // 12 us at 4 GHz
  localparam logic [13:0] CutLength = 14'd64;     // clk_div cycles with ref_en low

  step_t       step;
  logic [13:0] timer;
  logic [4:0]  items;                 // calibration, lock, monitor, loss of lock, loss of reference
  logic [5:0]  status_meta;
  logic [5:0]  status_sync;
  logic        start_seen;
  logic        cal_fail_s;
  logic        lock_s;
  logic        lol_s;
  logic        lor_s;
  logic        freq_err_s;
  logic        start_s;
  logic        cut;
  logic        restore;
  logic [1:0]  cut_sync;
  logic        release_gate;

  // STATUS INTO CLK_DIV
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      status_meta <= '0;
      status_sync <= '0;
    end else begin
      status_meta <= {start, cal_fail, lock, lol, lor, freq_err};
      status_sync <= status_meta;
    end
  end

  assign {start_s, cal_fail_s, lock_s, lol_s, lor_s, freq_err_s} = status_sync;

  // SEQUENCE
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      step        <= Off;
      timer       <= '0;
      items       <= '0;
      force_error <= 1'b0;
      detune      <= 1'b0;
      cut         <= 1'b0;
      restore     <= 1'b0;
      done        <= 1'b0;
      pass        <= 1'b0;
      start_seen  <= 1'b0;
    end else begin
      start_seen <= start_s;
      if (step != Off && step != Finished && timer != WaitLimit)
        timer <= timer + 14'd1;

      case (step)
        Off: if (start_s && !start_seen) begin
          step  <= Calibrate;
          timer <= '0;
          items <= '0;
          done  <= 1'b0;
          pass  <= 1'b0;
        end

        // CALIBRATION AND LOCK
        Calibrate: begin
          if (cal_fail_s || timer == WaitLimit) begin
            step <= Finished;
          end else if (lock_s) begin
            items[1:0] <= 2'b11;
            force_error <= 1'b1;
            step        <= Monitor;
            timer       <= '0;
          end
        end

        // FREQUENCY MONITOR
        Monitor: begin
          if (freq_err_s || timer == WaitLimit) begin
            items[2]    <= freq_err_s;
            force_error <= 1'b0;
            step        <= MonitorClear;
            timer       <= '0;
          end
        end

        MonitorClear: begin
          if (!freq_err_s || timer == WaitLimit) begin
            items[2] <= items[2] && !freq_err_s;
            detune   <= 1'b1;
            step     <= LossOfLock;
            timer    <= '0;
          end
        end

        // LOSS OF LOCK
        LossOfLock: begin
          if (lol_s || timer == WaitLimit) begin
            items[3] <= lol_s;
            detune   <= 1'b0;
            step     <= Relock;
            timer    <= '0;
          end
        end

        Relock: begin
          if (lock_s) begin
            cut   <= 1'b1;
            step  <= CutReference;
            timer <= '0;
          end else if (timer == WaitLimit || cal_fail_s) begin
            step <= Finished;
          end
        end

        // LOSS OF REFERENCE
        // ref_en is restored by clk_div alone, because the reference domain has no
        // clock while the reference is cut.
        CutReference: begin
          if (timer == CutLength) begin
            items[4] <= lor_s;
            cut      <= 1'b0;
            restore  <= 1'b1;
            step     <= Restore;
            timer    <= '0;
          end
        end

        Restore: begin
          if (timer == 14'd4) begin
            restore <= 1'b0;
            step    <= Recover;
            timer   <= '0;
          end
        end

        Recover: begin
          if (lock_s && !lor_s) begin
            step <= Finished;
          end else if (timer == WaitLimit || cal_fail_s) begin
            items[4] <= 1'b0;
            step     <= Finished;
          end
        end

        Finished: begin
          done <= 1'b1;
          pass <= &items;
          if (start_s && !start_seen)
            step <= Off;
        end

        default: step <= Off;
      endcase
    end
  end

  // REFERENCE GATE
  // ref_en falls from a flop on refbn, so the reference is cut while low and no short
  // high phase is passed on. Reset and restore share one asynchronous input.
  assign release_gate = !rst_n || restore;

  always_ff @(negedge refb or posedge release_gate) begin
    if (release_gate) begin
      cut_sync <= '0;
      ref_en   <= 1'b1;
    end else begin
      cut_sync <= {cut_sync[0], cut};
      ref_en   <= !cut_sync[1];
    end
  end

endmodule
