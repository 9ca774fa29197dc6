`include "disciplines.vams"

module ring_phase(a, b);
  inout a, b;
  electrical a, b;
  analog begin
    I(a, b) <+ V(a, b) *;
  end
endmodule
