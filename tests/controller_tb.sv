// Short self-checking testbench of the controller for the start modes and event orders of the design review.
`timescale 1ns / 1ps

module controller_tb;

  logic rst_n;
  logic trig_top = 0, trig_min = 0, ready = 0, decision = 0, skip = 0, vc_low = 0;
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
    trig_top = 0; trig_min = 0; ready = 0; skip = 0; vc_low = 0;
    #10 rst_n = 1; #10;
  endtask

  // One vibration cycle: wake, a decision, harvest, reset. With late set,
  // DECISION shows the opposite side until 5 ns after READY rises, as when
  // its shifter is slower than READY's.
  task automatic cycle(input logic above, input logic late = 0);
    logic [4:0] code_before;
    trig_top = 1; #5;
    check("wake after TRIG_TOP", wake);
    decision = late ? ~above : above;
    code_before = code;
    #100 ready = 1;
    #5 decision = above;
    #15;
    check("wake low after READY rises", !wake);
    check("harvest still low while READY is high", !harvest);
    check("code unchanged while READY is high", code == code_before);
    ready = 0; #5;
    check("harvest high after READY falls", harvest);
    #5 trig_top = 0;
    #100 trig_min = 1; #5;
    check("harvest low after TRIG_MIN", !harvest);
    #100 trig_min = 0; #100;
  endtask

  // A top-up that finds TRIP high: READY still comes, SKIP is held over
  // wake's fall and READY's fall, and DECISION is a comparison of the remnant.
  task automatic skipped(input logic above);
    trig_top = 1; #5;
    check("wake for a skip", wake);
    #100 skip = 1;
    decision = above;
    #50 ready = 1; #5;
    check("READY ends a skipped wake", !wake);
    #20 ready = 0; #5;
    check("harvest high after a skip", harvest);
    #5 trig_top = 0;
    #100 trig_min = 1; #5;
    check("harvest low after TRIG_MIN", !harvest);
    #100 trig_min = 0; #100;
    skip = 0;
  endtask

  // A top-up from a near-empty CVAR: VC_LOW is set early in the wake and
  // held until the next one.
  task automatic limited(input logic above);
    trig_top = 1; #5;
    check("wake for a VC-low top-up", wake);
    vc_low = 1;
    decision = above;
    #100 ready = 1; #20 ready = 0; #5;
    check("harvest high after a VC-low top-up", harvest);
    #5 trig_top = 0;
    #100 trig_min = 1; #5;
    check("harvest low after TRIG_MIN", !harvest);
    #100 trig_min = 0; #100;
    vc_low = 0;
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
    check("warm start ignores first decision", code == 5'd20);
    cycle(0);
    check("warm start steps by 1 up", code == 5'd21);
    cycle(1);
    check("warm start steps by 1 down", code == 5'd20);
    reset(1, 5'd9);
    cycle(1);
    check("warm start ignores a first decision above", code == 5'd9);
    cycle(1);
    check("warm start steps by 1 down first", code == 5'd8);

    // RESET AFTER RUNNING
    reset(0, 5'd0);
    cycle(1); cycle(0);
    check("running at 24 before the reset", code == 5'd24);
    reset(0, 5'd0);
    check("cold reset restores code 16", code == 5'd16);
    cycle(0);
    check("first decision after a second cold reset ignored", code == 5'd16);
    cycle(1);
    check("step 8 down after a second cold reset", code == 5'd8);
    reset(1, 5'd14);
    check("warm reset loads code", code == 5'd14);
    cycle(1);
    check("first decision after a warm reset ignored", code == 5'd14);

    // SATURATION
    reset(1, 5'd31);
    cycle(0); cycle(0);
    check("saturates at 31", code == 5'd31);
    reset(1, 5'd0);
    cycle(1); cycle(1);
    check("saturates at 0", code == 5'd0);

    // DECISION AFTER READY
    reset(1, 5'd10);
    cycle(1);
    cycle(0, 1);
    check("late decision below steps up", code == 5'd11);
    cycle(1, 1);
    check("late decision above steps down", code == 5'd10);
    reset(0, 5'd0);
    cycle(0);
    cycle(0, 1);
    check("late decision below steps 8 up", code == 5'd24);
    cycle(1, 1);
    check("late decision above steps 4 down", code == 5'd20);

    // SKIP
    reset(1, 5'd10);
    cycle(0);
    cycle(0);
    check("running at 11 before the skip", code == 5'd11);
    skipped(0);
    check("skip keeps code", code == 5'd11);
    cycle(1);
    check("step 1 kept after skip", code == 5'd10);
    reset(0, 5'd0);
    cycle(0);
    cycle(1);
    check("running at 8 before the skip", code == 5'd8);
    skipped(1);
    check("skip keeps code above", code == 5'd8);
    cycle(0);
    check("step 4 kept after skip", code == 5'd12);

    // SKIP BEFORE THE FIRST DECISION
    reset(0, 5'd0);
    skipped(0);
    check("skip keeps the start code", code == 5'd16);
    cycle(1);
    check("ignored first decision still pending after skip", code == 5'd16);
    cycle(0);
    check("step 8 kept after skip", code == 5'd24);

    // SKIP WITHOUT READY
    reset(1, 5'd12);
    trig_top = 1; #5;
    check("wake for a skip without READY", wake);
    skip = 1; #200 trig_top = 0;
    trig_min = 1; #5;
    check("TRIG_MIN ends a skipped wake", !wake);
    check("no harvest without READY", !harvest);
    check("code kept without READY", code == 5'd12);
    trig_min = 0; skip = 0; #100;
    trig_top = 1; #5;
    check("wake after the backstop", wake);
    trig_top = 0; #5;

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

    // TRIG_MIN DURING A TOP-UP
    reset(1, 5'd12);
    cycle(1);
    trig_top = 1; #5 trig_min = 1; #5 trig_min = 0;
    check("top-up survives TRIG_MIN", wake);
    decision = 0;
    #50 ready = 1; #20 ready = 0; trig_top = 0; #10;
    check("code stepped after late TRIG_MIN", code == 5'd13);

    // VC-LOW TOP-UP
    reset(0, 5'd0);
    limited(1);
    check("VC-low top-up after a cold reset keeps code 16", code == 5'd16);
    cycle(1);
    check("step 8 counted after a VC-low top-up", code == 5'd8);
    limited(1);
    check("VC-low top-up keeps code 8", code == 5'd8);
    cycle(0);
    check("step 4 kept over a VC-low top-up", code == 5'd12);
    reset(1, 5'd31);
    limited(1);
    check("VC-low top-up keeps warm code 31", code == 5'd31);
    cycle(1);
    check("step 1 after a VC-low warm start", code == 5'd30);
    reset(1, 5'd20);
    cycle(0);
    limited(0);
    check("VC-low top-up after the ignored first decision keeps the code", code == 5'd20);
    cycle(0);
    check("step 1 up after a VC-low top-up", code == 5'd21);

    // VC_LOW WITH SKIP
    reset(0, 5'd0);
    vc_low = 1;
    skipped(1);
    vc_low = 0;
    check("SKIP with VC_LOW keeps code 16", code == 5'd16);
    cycle(1);
    check("first decision still ignored after SKIP with VC_LOW", code == 5'd16);
    cycle(1);
    check("step 8 down after SKIP with VC_LOW", code == 5'd8);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
