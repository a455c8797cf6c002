`timescale 1ns / 1ps

// d_cosim maps its pins onto the ports by position, most significant bit first
module pipvane_ctrl_cosim (
  input  logic [6:0] control,  // rst_n, resettle, settle_sel[1:0], chop_en, chop_sel, enable
  output logic [4:0] status    // fast_settle, ready, chop, hold, acquire
);

  // the housekeeping clock stays inside Icarus, so the analog solver never sees its edges.
  // it stops low once ready has been up with chop_en low for four edges, which lets a fall
  // of chop_en through the synchroniser first, and rises again on the same 1 us grid when
  // chop_en or resettle goes high. enable low and a wake both hold ready low, so the clock
  // runs through them
  logic        clk = 1'b0;
  int unsigned quiet_edges = 0;

  always @(posedge clk)
    quiet_edges <= status[3] === 1'b1 && control[2] === 1'b0 ? quiet_edges + 1 : 0;

  always begin
    #500;
    if (status[3] !== 1'b1 || quiet_edges < 4 || control[2] !== 1'b0 || control[5] !== 1'b0)
      clk = 1'b1;
    #500 clk = 1'b0;
  end

  pipvane_ctrl ctrl (
    .clk        (clk),
    .rst_n      (control[6]),
    .resettle   (control[5]),
    .settle_sel (control[4:3]),
    .chop_en    (control[2]),
    .chop_sel   (control[1]),
    .enable     (control[0]),
    .fast_settle(status[4]),
    .ready      (status[3]),
    .chop       (status[2]),
    .hold       (status[1]),
    .acquire    (status[0])
  );

endmodule
