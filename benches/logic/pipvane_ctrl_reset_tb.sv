`timescale 1ns / 1ps

module pipvane_ctrl_reset_tb;

  localparam int HALF  = 500;
  localparam int SHOWN = 8;

  // running: clock toggling from time 0, chop_en and enable moving through reset;
  // still: clock held low until after the release;
  // asleep: clock held low until enable rises after the release, which makes a wake
  logic       running_clk, running_rst_n, running_resettle, running_chop_en, running_chop_sel, running_enable;
  logic [1:0] running_sel;
  logic [4:0] running_out;

  logic       still_clk, still_rst_n, still_resettle, still_chop_en, still_chop_sel, still_enable;
  logic [1:0] still_sel;
  logic [4:0] still_out;

  logic       asleep_clk, asleep_rst_n, asleep_enable;
  logic [4:0] asleep_out;

  int unknown_outputs = 0;
  int checks = 0;

  pipvane_ctrl running_dut (
    .clk(running_clk), .rst_n(running_rst_n), .resettle(running_resettle), .settle_sel(running_sel),
    .chop_en(running_chop_en), .chop_sel(running_chop_sel), .enable(running_enable),
    .fast_settle(running_out[4]), .ready(running_out[3]), .chop(running_out[2]), .hold(running_out[1]),
    .acquire(running_out[0])
  );

  pipvane_ctrl still_dut (
    .clk(still_clk), .rst_n(still_rst_n), .resettle(still_resettle), .settle_sel(still_sel),
    .chop_en(still_chop_en), .chop_sel(still_chop_sel), .enable(still_enable),
    .fast_settle(still_out[4]), .ready(still_out[3]), .chop(still_out[2]), .hold(still_out[1]),
    .acquire(still_out[0])
  );

  pipvane_ctrl asleep_dut (
    .clk(asleep_clk), .rst_n(asleep_rst_n), .resettle(1'b0), .settle_sel(2'd3), .chop_en(1'b1),
    .chop_sel(1'b0), .enable(asleep_enable),
    .fast_settle(asleep_out[4]), .ready(asleep_out[3]), .chop(asleep_out[2]), .hold(asleep_out[1]),
    .acquire(asleep_out[0])
  );

  task automatic check(input string name, input string when, input logic [4:0] out);
    string ports [5];
    ports = '{"acquire", "hold", "chop", "ready", "fast_settle"};
    for (int i = 0; i < 5; i++) begin
      checks++;
      if ($isunknown(out[i])) begin
        unknown_outputs++;
        if (unknown_outputs <= SHOWN) $display("%s: %s %b %s (%0d ns)", name, ports[i], out[i], when, $time);
      end
    end
  endtask

  task automatic check_running(input string when);
    check("running clock", when, running_out);
  endtask

  task automatic check_still(input string when);
    check("clock not yet toggling", when, still_out);
  endtask

  task automatic check_asleep(input string when);
    check("enable low at release", when, asleep_out);
  endtask

  // inputs driven at time 0 by procedural assignment, so that rst_n falls from x
  initial begin
    running_rst_n    = 1'b0;
    running_resettle = 1'b0;
    running_sel      = 2'd0;
    running_chop_en  = 1'b1;
    running_chop_sel = 1'b0;
    running_enable   = 1'b0;
    running_clk      = 1'b0;
    still_rst_n      = 1'b0;
    still_resettle   = 1'b1;
    still_sel        = 2'd3;
    still_chop_en    = 1'b1;
    still_chop_sel   = 1'b1;
    still_enable     = 1'b1;
    still_clk        = 1'b0;
    asleep_rst_n     = 1'b0;
    asleep_enable    = 1'b0;
    asleep_clk       = 1'b0;
  end

  // running clock, rising at 500 ns and every 1 us after
  initial begin
    #(HALF);
    forever begin
      running_clk = ~running_clk;
      #(HALF);
    end
  end

  initial begin
    #1 check_running("after assertion, before the first edge");
    #1300 running_chop_sel = 1'b1;
    #200 running_enable = 1'b1;
    #500 check_running("after assertion, two edges in");
    #400 running_enable = 1'b0;
    #300 running_enable = 1'b1;
    #300 running_chop_en = 1'b0;
    #1300 running_rst_n = 1'b1;
    #1 check_running("at release");
    #200 running_chop_en = 1'b1;
    repeat (6) begin
      @(posedge running_clk);
      #1 check_running("after a rising edge since release");
    end

    // into chopping, through the window of 64 cycles and the first toggle
    #100000 check_running("long after release");
    if (running_out[2:0] !== 3'b101) $fatal(1, "the running instance is not chopping");
  end

  initial begin
    #1 check_still("after assertion");
    #9999 check_still("after assertion, clock still");
    #2300 still_rst_n = 1'b1;
    #1 check_still("at release, clock still");
    #2699;
    forever begin
      #(HALF) still_clk = ~still_clk;
    end
  end

  initial begin
    #15000;
    repeat (6) begin
      @(posedge still_clk);
      #1 check_still("after a rising edge since release");
    end
    #20000 check_still("long after release");
  end

  // a wake with no clock until it starts: 64 cycles of window whatever settle_sel is
  initial begin
    #1 check_asleep("after assertion");
    #5000 asleep_rst_n = 1'b1;
    #1 check_asleep("at release, enable low");
    #3000 asleep_enable = 1'b1;
    #1 check_asleep("at the rise of enable, clock still");
    #2000;
    forever begin
      #(HALF) asleep_clk = ~asleep_clk;
    end
  end

  initial begin
    #11000;
    repeat (4) begin
      @(posedge asleep_clk);
      #1 check_asleep("after a rising edge since the rise of enable");
    end
    #80000 check_asleep("long after the rise of enable");
    if (asleep_out[4] !== 1'b0) $fatal(1, "the instance with enable low at release is not awake");
  end

  initial begin
    #120000;
    if (checks != 140) $fatal(1, "%0d checks made, 140 planned", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
