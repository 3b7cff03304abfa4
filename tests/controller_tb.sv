// Short self-checking testbench of the controller for the start modes and event orders of the design review.
`timescale 1ns / 1ps

module controller_tb;

  logic rst_n;
  logic trig_top = 0, trig_min = 0, ready = 0, decision = 0, skip = 0;
  logic bias_ready = 0, code_load = 0;
  logic [4:0] code_in = 0;
  logic wake, harvest;
  logic [4:0] code;
  int passed = 0, failed = 0;

  controller dut (.*);

  task automatic check(input string name, input logic condition);
    if (condition === 1'b1) passed++;
    else begin
      failed++;
      $display("FAIL %s (wake=%b harvest=%b code=%0d)", name, wake, harvest, code);
    end
  endtask

  task automatic reset(input logic load, input logic [4:0] value);
    rst_n = 0; code_load = load; code_in = value; bias_ready = 1;
    trig_top = 0; trig_min = 0; ready = 0; skip = 0;
    #10 rst_n = 1; #10;
  endtask

  // one vibration cycle: wake, a decision, harvest, reset; decision_late flips DECISION 2 ns after READY
  task automatic cycle(input logic above, input logic decision_late = 0);
    trig_top = 1; #5;
    check("wake after TRIG_TOP", wake);
    decision = above;
    #100 ready = 1;
    if (decision_late) begin #2 decision = ~above; #18; end
    else #20;
    check("wake low after READY", !wake);
    check("harvest high after READY", harvest);
    ready = 0; #10 trig_top = 0;
    #100 trig_min = 1; #5;
    check("harvest low after TRIG_MIN", !harvest);
    #100 trig_min = 0; #100;
  endtask

  initial begin
    // COLD START
    reset(0, 5'd3);
    check("cold start code 16", code == 5'd16);
    cycle(1);
    check("cold start ignores first decision", code == 5'd16);
    cycle(0);
    check("step 8 up", code == 5'd24);
    cycle(1);
    check("step 4 down", code == 5'd20);
    cycle(1);
    check("step 2 down", code == 5'd18);
    cycle(0);
    check("step 1 up", code == 5'd19);
    cycle(0);
    check("step stays 1", code == 5'd20);

    // WARM START
    reset(1, 5'd20);
    check("warm start loads code", code == 5'd20);
    cycle(0);
    check("warm start steps by 1 up", code == 5'd21);
    cycle(1);
    check("warm start steps by 1 down", code == 5'd20);

    // SATURATION
    reset(1, 5'd31);
    cycle(0);
    check("saturates at 31", code == 5'd31);
    reset(1, 5'd0);
    cycle(1);
    check("saturates at 0", code == 5'd0);

    // DECISION CHANGING AFTER READY
    reset(1, 5'd10);
    cycle(0, 1);
    check("decision registered on READY rise", code == 5'd11);

    // MISSED TRIG_MIN
    reset(1, 5'd10);
    trig_top = 1; #5 decision = 0; #100 ready = 1; #20 ready = 0; #10 trig_top = 0;
    check("harvest after first top-up", harvest);
    #200 trig_top = 1; #5;
    check("no wake while harvest is high", !wake);
    check("harvest kept high", harvest);
    #100 trig_top = 0; trig_min = 1; #5 trig_min = 0; #10;
    check("harvest low at TRIG_MIN", !harvest);

    // TRIG_TOP BEFORE BIAS_READY
    reset(1, 5'd10);
    bias_ready = 0;
    trig_top = 1; #5;
    check("no wake before BIAS_READY", !wake);
    trig_top = 0; bias_ready = 1; #10;

    // SKIP
    reset(0, 5'd0);
    trig_top = 1; #5;
    check("wake for skip case", wake);
    skip = 1; #200 trig_top = 0;
    trig_min = 1; #5;
    check("TRIG_MIN ends a skipped wake", !wake);
    check("skip keeps code", code == 5'd16);
    trig_min = 0; skip = 0; #100;
    cycle(1);
    check("ignored first decision still pending after skip", code == 5'd16);
    cycle(0);
    check("step 8 kept after skip", code == 5'd24);

    // TRIG_MIN DURING A TOP-UP
    reset(1, 5'd12);
    trig_top = 1; #5 trig_min = 1; #5 trig_min = 0;
    check("top-up survives TRIG_MIN", wake);
    #50 ready = 1; #20 ready = 0; trig_top = 0; #10;
    check("code stepped after late TRIG_MIN", code == 5'd13);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
