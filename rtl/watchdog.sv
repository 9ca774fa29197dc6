// Loss-of-reference watchdog that counts pre1 cycles between reference edges.

`timescale 1ps/1ps

module watchdog #(
  parameter int Margin  = 3,          // pre1 cycles beyond the last full count
  parameter int Release = 16          // reference periods back before release
) (
  input  logic refb,
  input  logic pre1,
  input  logic rst_n,
  output logic flag
);

  // ARMING COUNT
  // The last full count starts from this constant and keeps it until the first full interval,
  // so a reference missing from power-up is flagged. The reset codes are band 0 and fine 0,
  // which run at most 9.98 GHz on transistors (ff, -40 C, osc bench run SW2) and 11.74 GHz on
  // the logic bench's ff ring, 11.7 pre1 cycles a reference period. With the synchroniser's
  // three cycles the first interval after reset can hold about 15, within the 16 that the
  // count and Margin allow. The slowest ring at those codes (4.90 GHz, ss, 125 C) is then
  // flagged about 3.7 periods after reset.
  localparam logic [7:0] Armed = 8'd13;

  logic       toggle;
  logic [2:0] toggle_sync;
  logic [7:0] count;
  logic [7:0] last;
  logic       full;                   // the partial first interval has ended
  logic [4:0] returned;
  logic       change;
  logic       overdue;

  // REFERENCE TOGGLE
  always_ff @(posedge refb or negedge rst_n) begin
    if (!rst_n)
      toggle <= 1'b0;
    else
      toggle <= !toggle;
  end

  // INTERVAL COUNT
  always_ff @(posedge pre1 or negedge rst_n) begin
    if (!rst_n)
      toggle_sync <= '0;
    else
      toggle_sync <= {toggle_sync[1:0], toggle};
  end

  assign change  = toggle_sync[2] ^ toggle_sync[1];
  assign overdue = {1'b0, count} > {1'b0, last} + 9'(Margin);

  always_ff @(posedge pre1 or negedge rst_n) begin
    if (!rst_n) begin
      count    <= '0;
      last     <= Armed;
      full     <= 1'b0;
      returned <= '0;
      flag     <= 1'b0;
    end else begin
      if (change) begin
        count <= 8'd1;
        full  <= 1'b1;
        if (full)
          last <= count;
      end else if (count != 8'hff) begin
        count <= count + 8'd1;
      end

      // The count of the interval that ends the outage is far above its neighbours,
      // so it sets no threshold until one more full interval has replaced it.
      if (overdue) begin
        flag     <= 1'b1;
        returned <= '0;
      end else if (flag && change) begin
        if (returned == 5'(Release - 1))
          flag <= 1'b0;
        returned <= returned + 5'd1;
      end
    end
  end

endmodule
