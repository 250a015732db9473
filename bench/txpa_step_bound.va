// Step bound from a given time on

`include "disciplines.vams"

module txpa_step_bound(node);
  inout node;
  electrical node;
  parameter real start = 0.0;
  parameter real step = 1e-9 from (0:inf);

  analog begin
    I(node) <+ 1e-12 * V(node);
    if ($abstime >= start)
      $bound_step(step);
  end
endmodule
