`timescale 1ns / 1ps

// d_cosim maps its pins onto the ports by position, most significant bit first
module settle_ctrl_cosim (
  input  logic [3:0] control,  // rst_n, resettle, settle_sel[1:0]
  output logic [1:0] status    // fast_settle, ready
);

  // the housekeeping clock stays inside Icarus, so the analog solver never sees its edges,
  // and stops once ready is up
  logic clk = 1'b0;
  always #500 if (status[0] !== 1'b1) clk = ~clk;

  settle_ctrl ctrl (
    .clk        (clk),
    .rst_n      (control[3]),
    .resettle   (control[2]),
    .settle_sel (control[1:0]),
    .fast_settle(status[1]),
    .ready      (status[0])
  );

endmodule
