// Acquisition sequencer and code registers of the reference domain.

`timescale 1ps/1ps

module sequencer (
  input  logic        refb,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        manual,
  input  logic        restart,          // word written or soft reset
  input  logic        hold,             // loss of reference, set asynchronously
  input  logic [20:0] fcw,
  input  logic        manual_reset,     // reset values, straight from the presets
  input  logic [4:0]  band_reset,
  input  logic [7:0]  fine_reset,
  input  logic [3:0]  str_reset,
  input  logic [4:0]  band_preset,
  input  logic [7:0]  fine_preset,
  input  logic [3:0]  str_preset,
  input  logic        str_override,
  input  logic [2:0]  interval,         // ramp periods per step, less one
  input  logic        track_enable,
  input  logic [2:0]  pointer_preset,
  input  logic [9:0]  period_eighths,
  input  logic        period_valid,
  input  logic [2:0]  eighth,
  input  logic        locked,
  input  logic        loss,
  input  logic        detune,           // self-test request
  input  logic [7:0]  fine_track,
  output logic [4:0]  band,
  output logic [7:0]  fine,
  output logic [3:0]  str,
  output logic        inj_en,
  output logic        pointer_run,
  output logic [2:0]  pointer_start,
  output logic [7:0]  fine_command,
  output logic        tracking,
  output logic        tracker_load,
  output logic        judge,            // lock detection running
  output logic        cal_fail
);

  typedef enum logic [3:0] {
    Idle, Search, Neighbour, Settle, Align, Ramp, Track, Detune, Fail, Manual
  } state_t;

  localparam logic [10:0] Timeout = 11'd1250;   // 5 us of reference periods

  state_t             state;
  logic [5:0]         periods;
  logic [13:0]        sum;
  logic [13:0]        target;
  logic signed [14:0] error;
  logic signed [14:0] error_first;
  logic [2:0]         bit_index;
  logic [4:0]         band_search;
  logic [3:0]         updates;
  logic [3:0]         rail;
  logic [2:0]         ramp_wait;
  logic [10:0]        elapsed;
  logic [3:0]         str_target;
  logic [3:0]         table_target;
  logic               window_done;
  logic               inj_request;
  logic               run_request;
  logic               timed_out;
  logic [7:0]         detuned;
  logic               inj_q;
  logic [5:0]         fine_fraction;    // FLL state below the fine LSB
  logic [9:0]         band_weight;
  logic [9:0]         word_weight;
  logic [19:0]        gain_product;
  logic [11:0]        gain;             // fine codes per count, in 2^-12
  logic signed [27:0] step;             // in 1/64 of a fine code
  logic signed [28:0] fine_next;        // in 1/64 of a fine code
  logic               fine_low;
  logic               fine_high;
  logic               primed;           // first falling edge since reset
  logic [4:0]         band_q;
  logic [7:0]         fine_q;
  logic [7:0]         command_q;
  logic [3:0]         str_q;
  logic [2:0]         start_q;

  // RESET VALUES
  // The code flops reset to constants, and the reset values, which are straps, stand in for
  // them until the first falling edge of refb loads them. The kit's flop with asynchronous
  // pins cannot load a signal.
  assign band          = primed ? band_q : band_reset;
  assign fine          = primed ? fine_q : fine_reset;
  assign fine_command  = primed ? command_q : fine_reset;
  assign str           = primed ? str_q : manual_reset ? str_reset : 4'd0;
  assign pointer_start = primed ? start_q : pointer_preset;

  // TARGETS
  // 32 periods of FCW*8 eighths is fcw/256.
  assign target = 14'(fcw >> 8);
  assign error  = $signed({1'b0, target}) - $signed({1'b0, sum});

  strength_table table_lookup (.band (band), .target (table_target));

  assign str_target = str_override ? str_preset : table_target;

  // The count is taken over 32 periods after one period of settling, because the
  // first advance after a code change spans both codes.
  assign window_done = period_valid && (periods == 6'd33);
  assign timed_out   = (elapsed == Timeout);
  assign detuned     = (fine_track < 8'd128) ? fine_track + 8'd40 : fine_track - 8'd40;

  // FLL STEP
  // A fine code moves the count by about 256 N / (r (band + b0)), where r is the fine
  // codes in a band step (147 at ss, 153 at tt, 158 at ff) and b0 is the ring's fixed
  // period in band steps (9.3 at ss, 10.5 at tt, 13.2 at ff), so b0 rises with the band
  // that a corner lands on. The gain of (17 band + 109) / (64 N) codes a count, with 1/N
  // taken as (512 - 16 N) / 4096, holds the loop gain of one update at 0.32 to 0.38 on
  // the fitted rings of the three corners over words 14 to 18.
  assign band_weight  = 10'(band) * 10'd17 + 10'd109;
  assign word_weight  = 10'd512 - {1'b0, fcw[20:12]};
  assign gain_product = band_weight * word_weight;
  assign step         = (28'(error) * $signed({16'd0, gain}) + 28'sd32) >>> 6;

  // The gain is registered to keep its product off the path from the count. It follows
  // the band one period late, and the first update comes 34 periods after a band change.
  always_ff @(negedge refb or negedge rst_n) begin
    if (!rst_n)
      gain <= '0;
    else
      gain <= gain_product[17:6];
  end

  // The loop keeps six bits below the fine LSB, because a rounded step of whole codes
  // leaves a dead band of half a code divided by the loop gain.
  assign fine_next = $signed({1'b0, fine_command, fine_fraction}) - 29'(step);
  assign fine_low  = fine_next < 0;
  assign fine_high = fine_next > 29'sd16383;

  assign tracking = (state == Track || state == Ramp || state == Manual && track_enable)
                    && inj_en && inj_q;
  assign tracker_load = !(inj_en && (state == Track || state == Ramp || state == Manual));
  assign judge    = (state == Track || state == Manual) && inj_q || state == Detune;

  // The hold clears injection at once, without waiting for an edge of refb.
  assign inj_en      = inj_request && !hold;
  assign pointer_run = run_request && !hold;

  always_ff @(posedge refb or negedge rst_n) begin
    if (!rst_n)
      inj_q <= 1'b0;
    else
      inj_q <= inj_en;
  end

  // SEQUENCE
  // Every code moves on the falling edge of refb. The hold freezes codes and state
  // until its synchronous release, and acquisition then restarts from the band search.
  always_ff @(negedge refb or negedge rst_n) begin
    if (!rst_n) begin
      state         <= Idle;
      primed        <= 1'b0;
      band_q        <= '0;
      fine_q        <= '0;
      command_q     <= '0;
      fine_fraction <= 6'd32;
      str_q         <= '0;
      inj_request   <= 1'b0;
      run_request   <= 1'b0;
      start_q       <= '0;
      periods       <= '0;
      sum           <= '0;
      bit_index     <= '0;
      band_search   <= '0;
      error_first   <= '0;
      updates       <= '0;
      rail          <= '0;
      ramp_wait     <= '0;
      elapsed       <= '0;
      cal_fail      <= 1'b0;
    end else if (hold) begin
      primed      <= 1'b1;
      band_q      <= band;
      fine_q      <= fine;
      command_q   <= fine_command;
      str_q       <= str;
      start_q     <= pointer_start;
      inj_request <= 1'b0;
      run_request <= 1'b0;
      if (state != Manual)
        state <= Idle;
    end else begin
      primed    <= 1'b1;
      band_q    <= band;
      command_q <= fine_command;
      str_q     <= str;
      start_q   <= pointer_start;
      fine_q    <= tracking ? fine_track : fine_command;

      // measurement window
      if (period_valid && periods != 6'd33) begin
        periods <= periods + 6'd1;
        if (periods != 6'd0)
          sum <= sum + 14'(period_eighths);
      end

      // The timeout restarts at every entry to the band search and stands still under the
      // hold, so a reference that comes late still gets a whole acquisition.
      if (state != Idle && state != Fail && state != Manual && !locked && !timed_out)
        elapsed <= elapsed + 11'd1;

      if (manual) begin
        state         <= Manual;
        band_q        <= band_preset;
        command_q     <= fine_preset;
        str_q         <= str_target;
        inj_request   <= enable;
        run_request   <= enable;
        start_q       <= pointer_preset;
        cal_fail      <= 1'b0;
      end else if (!enable || restart || state == Manual) begin
        state       <= Idle;
        inj_request <= 1'b0;
        run_request <= 1'b0;
        cal_fail    <= 1'b0;
        elapsed     <= '0;
      end else if (state == Fail) begin
        inj_request <= 1'b0;
        run_request <= 1'b0;
      end else if (timed_out) begin
        state       <= Fail;
        cal_fail    <= 1'b1;
        inj_request <= 1'b0;
        run_request <= 1'b0;
      end else begin
        case (state)

          // The search waits for a second reference edge, so a reference that gives one edge
          // and stops leaves the ring at the reset codes, which the watchdog's arming count
          // is sized for.
          Idle: if (period_valid) begin
            state         <= Search;
            bit_index     <= 3'd4;
            band_search   <= '0;
            band_q        <= 5'd16;
            command_q     <= 8'd128;
            fine_fraction <= 6'd32;
            str_q         <= 4'd0;
            elapsed       <= '0;
            periods       <= '0;
            sum           <= '0;
          end

          // BINARY BAND SEARCH
          // A ring still faster than the word keeps the trial bit, because higher
          // bands are slower.
          Search: if (window_done) begin
            periods <= '0;
            sum     <= '0;
            if (error < 0)
              band_search <= band;
            if (bit_index == 3'd0) begin
              state  <= Neighbour;
              band_q <= (error < 0) ? band : band_search;
            end else begin
              bit_index <= bit_index - 3'd1;
              band_q    <= ((error < 0) ? band : band_search) | (5'd1 << (bit_index - 3'd1));
            end
          end

          // NEIGHBOUR CHECK
          // The search ends on the slowest band that is still fast enough, so the next
          // band is counted as well and the nearer is kept.
          Neighbour: if (window_done) begin
            periods <= '0;
            sum     <= '0;
            if (band == band_search && band != 5'd31) begin
              error_first <= error;
              band_q      <= band + 5'd1;
            end else begin
              state   <= Settle;
              updates <= '0;
              rail    <= '0;
              if (band == band_search) begin
                if (-error > $signed(15'(target >> 5))) begin
                  state    <= Fail;
                  cal_fail <= 1'b1;
                end
              end else if ((error < 0 ? -error : error)
                           > (error_first < 0 ? -error_first : error_first)) begin
                band_q <= band_search;
                if (band_search == 5'd0 && error_first > $signed(15'(target >> 5))) begin
                  state    <= Fail;
                  cal_fail <= 1'b1;
                end
              end
            end
          end

          // FLL ON THE COUNT
          Settle: if (window_done) begin
            periods <= '0;
            sum     <= '0;
            if (updates != 4'd15)
              updates <= updates + 4'd1;

            if (fine_low || fine_high) begin
              command_q     <= fine_low ? 8'd0 : 8'd255;
              fine_fraction <= 6'd32;
              rail          <= rail + 4'd1;
            end else begin
              command_q     <= fine_next[13:6];
              fine_fraction <= fine_next[5:0];
              rail          <= '0;
            end

            if (rail == 4'd7 && (fine_low || fine_high)) begin
              state    <= Fail;
              cal_fail <= 1'b1;
            end else if (updates >= 4'd11 && !fine_low && !fine_high) begin
              state <= Align;
            end
          end

          // POINTER ALIGNMENT
          // The pointer loads on the next rising edge and the first pulse comes one
          // period later, so it is set two word advances ahead of this snapshot.
          Align: if (period_valid) begin
            start_q   <= eighth + 3'd1 + fcw[14:12];
            state     <= Ramp;
            ramp_wait <= '0;
            str_q     <= 4'd0;
          end

          // STRENGTH RAMP
          Ramp: begin
            inj_request <= 1'b1;
            run_request <= 1'b1;
            if (inj_en) begin
              if (ramp_wait == interval) begin
                ramp_wait <= '0;
                if (str == str_target)
                  state <= Track;
                else
                  str_q <= str + 4'd1;
              end else begin
                ramp_wait <= ramp_wait + 3'd1;
              end
            end
          end

          // TRACKING
          Track: begin
            command_q <= fine_track;
            if (loss) begin
              state       <= Idle;
              inj_request <= 1'b0;
              run_request <= 1'b0;
            end else if (detune && locked) begin
              state       <= Detune;
              inj_request <= 1'b0;
              command_q   <= detuned;
              fine_q      <= detuned;
            end
          end

          // SELF-TEST DETUNE
          // Injection stops while the pointer runs on, so the lock detection sees the
          // ring drift away.
          Detune: if (loss || !detune) begin
            state       <= Idle;
            run_request <= 1'b0;
          end

          default: ;
        endcase
      end
    end
  end

endmodule
