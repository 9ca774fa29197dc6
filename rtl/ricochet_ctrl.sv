// Reference-domain control of the injection-locked ring.

`timescale 1ps/1ps

module ricochet_ctrl (
  input  logic        refb,
  input  logic        rst_n,
  input  logic [20:0] fcw,              // N_int and F
  input  logic        enable,
  input  logic        track_enable,
  input  logic [2:0]  pointer_preset,
  input  logic [4:0]  band_preset,
  input  logic [7:0]  fine_preset,
  input  logic [3:0]  str_preset,
  input  logic [7:0]  snap,
  output logic [4:0]  band,
  output logic [7:0]  fine,
  output logic [3:0]  str,
  output logic        inj_en,
  output logic [7:0]  seld
);

  logic               inj_q;
  logic               load;
  logic               track;
  logic [15:0]        frac;
  logic [2:0]         m;
  logic signed [2:0]  y;
  logic signed [14:0] residue;
  logic signed [1:0]  residue_sign;
  logic [2:0]         pointer;
  logic [2:0]         pointer_last;     // pointer of the pulse that the snapshot saw
  logic signed [1:0]  residue_sign_last;
  logic [13:0]        code;
  logic [7:0]         fine_track;
  logic               early;

  // ENABLE AND INJECTION GATE
  always_ff @(posedge refb or negedge rst_n) begin
    if (!rst_n) begin
      inj_q    <= 1'b0;
    end else begin
      inj_q    <= inj_en;
    end
  end

  // inj_en moves on the falling edge of refb, half a period from any pulse, so no
  // pulse is ever cut short.
  always_ff @(negedge refb or negedge rst_n) begin
    if (!rst_n)
      inj_en <= 1'b0;
    else
      inj_en <= enable;
  end

  assign load = !inj_en;

  // WORD AND PRESETS
  // Codes move on the falling edge, half a period from any pulse, and take their
  // presets asynchronously under reset.
  always_ff @(posedge refb or negedge rst_n) begin
    if (!rst_n)
      frac <= '0;
    else if (load)
      frac <= fcw[15:0];
  end

  always_ff @(negedge refb or negedge rst_n) begin
    if (!rst_n) begin
      band <= band_preset;
      str  <= str_preset;
      fine <= fine_preset;
    end else begin
      if (load) begin
        band <= band_preset;
        str  <= str_preset;
      end
      fine <= fine_track;
    end
  end

  // MASH AND POINTER
  mash11 mash (
    .clk          (refb),
    .rst_n        (rst_n),
    .clear        (load),
    .advance      (inj_en),
    .frac         (frac),
    .m            (m),
    .y            (y),
    .residue      (residue),
    .residue_sign (residue_sign)
  );

  inj_pointer selector (
    .clk     (refb),
    .rst_n   (rst_n),
    .clear   (load),
    .start   (pointer_preset),
    .advance (inj_en),
    .m       (m),
    .y       (y),
    .pointer (pointer),
    .seld    (seld)
  );

  // SNAPSHOT ALIGNMENT
  // At a rising edge of refb the snapshot still holds the decision of the previous
  // pulse, which was taken on the pointer of one update earlier.
  always_ff @(posedge refb or negedge rst_n) begin
    if (!rst_n) begin
      pointer_last      <= 3'd0;
      residue_sign_last <= 2'sd0;
    end else if (load) begin
      pointer_last      <= 3'd0;
      residue_sign_last <= 2'sd0;
    end else begin
      pointer_last      <= pointer;
      residue_sign_last <= residue_sign;
    end
  end

  assign early = snap[pointer_last];
  assign track = inj_en && inj_q && track_enable;

  // TRACKING FILTER
  fll_track tracker (
    .clk          (refb),
    .rst_n        (rst_n),
    .load         (load),
    .preset       (fine_preset),
    .track        (track),
    .early        (early),
    .residue_sign (residue_sign_last),
    .code         (code),
    .fine         (fine_track)
  );

endmodule
