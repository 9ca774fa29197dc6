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

  logic       toggle;
  logic [2:0] toggle_sync;
  logic [7:0] count;
  logic [7:0] last;
  logic [1:0] seen;                   // full intervals since reset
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
  assign overdue = (seen == 2'd2) && ({1'b0, count} > {1'b0, last} + 9'(Margin));

  always_ff @(posedge pre1 or negedge rst_n) begin
    if (!rst_n) begin
      count    <= '0;
      last     <= '0;
      seen     <= '0;
      returned <= '0;
      flag     <= 1'b0;
    end else begin
      if (change) begin
        count <= 8'd1;
        last  <= count;
        if (seen != 2'd2)
          seen <= seen + 2'd1;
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
