// Self-checking testbench of the controller inside a behavioural model of the macro.
`timescale 1ns / 1ps

module logic_tb;

  // VIBRATION AND SEQUENCER TIMES, ns
  localparam real PERIOD = 769.2e3;      // 1.3 kHz, TRIG_MIN half a period after TRIG_TOP
  localparam real TRIGGER_WIDTH = 10e3;
  localparam real BIAS_START = 100e3;
  localparam real WAKE_DELAY = 150;      // wake to the end of the wake delay, where SKIP is set
  localparam real VC_LOW_DELAY = 10;     // wake to VC_LOW, compared at the start of the wake delay
  localparam real TOPUP_LENGTH = 200;    // end of the wake delay to the strobe
  localparam real SKIP_LENGTH = 60;      // the same when SP and SN are omitted
  localparam real LATCH_DELAY = 12;      // strobe to DECISION
  localparam real READY_DELAY = 15;      // strobe to READY
  localparam real READY_WIDTH = 25;
  localparam real LATE_DELAY = 5;        // READY to DECISION and VC_LOW in the late case
  localparam real SETTLE = 3;            // controller outputs read this long after an event
  localparam int POLL_LIMIT = 600;       // polls of 5 ns, 3 us, for a top-up to end
  localparam real PAUSE_LENGTH = 100e6;  // vibration pause that lets SN's leakage empty CVAR

  // MACRO MODEL
  // VC(Final) moves by one tap step (0.4 VBAT / 31) a code and equals VBAT at
  // code 13.4, so the loop settles on codes 13 and 14. A top-up from a
  // remnant below VC(min) overshoots, up to 1.22 VBAT from an empty CVAR.
  // Below 0.15 VBAT at wake the power stage sets VC_LOW and holds it to the
  // next wake. The lowest tap is 0.5 VBAT, so SKIP and VC_LOW never come
  // together unless TRIP is stuck high.
  localparam real GAIN = 0.4 / 31;
  localparam real VC_FINAL_AT_ZERO = 1.0 - 13.4 * GAIN;  // of VBAT
  localparam real REMNANT_GAIN = 0.71;
  localparam real CP = 4e-12;
  localparam real FULL_SWING = (100e-12 + CP) / (391.4e-12 + CP);  // VC(min) / VBAT
  localparam real WEAK_SWING = (300e-12 + CP) / (391.4e-12 + CP);  // remnant above the tap
  localparam real VC_LOW_THRESHOLD = 0.15;  // of VBAT
  localparam real OFFSET = 4e-3;         // latch and comparator, referred to VC
  localparam int NOISE_UV = 3000;        // latch noise sigma
  localparam int LOWER = 13, UPPER = 14;  // settled pair with this offset

  logic rst_n = 1'b1;
  logic trig_top = 0, trig_min = 0, ready = 0, decision = 0, skip = 0, vc_low = 0;
  logic bias_ready = 0, code_load = 0;
  logic [4:0] code_in = 0;
  logic wake, harvest;
  logic [4:0] code;

  controller dut (.*);

  real vbat = 3.5;
  real offset = OFFSET;
  real swing = FULL_SWING;
  real remnant = 0.0;
  logic late = 1'b0;            // DECISION and VC_LOW settle after READY rises
  logic strobe_skips = 1'b1;    // the power stage strobes the latch on a skip
  logic trip_stuck = 1'b0;      // TRIP high at the end of every wake delay
  logic above;                  // final value of the last decision
  logic was_skipped, was_low;
  int seed = 41;
  int wakes = 0, readies = 0, late_rises = 0, late_falls = 0;
  int late_low_rises = 0, late_low_falls = 0;

  // A top-up from the remnant, or a skip when the remnant is above the tap
  always @(posedge wake) begin : top_up
    real tap, vc_final, noise;
    logic previous, previous_low, low;
    skip = 1'b0;
    if (!late) vc_low = 1'b0;
    low = remnant < VC_LOW_THRESHOLD * vbat;
    #(VC_LOW_DELAY);
    if (!late) vc_low = low;
    #(WAKE_DELAY - VC_LOW_DELAY);
    tap = vbat * (0.5 + 0.4 * code / 31.0);
    skip = remnant > tap || trip_stuck;
    if (!skip) begin
      #(TOPUP_LENGTH);
      vc_final = vbat * (VC_FINAL_AT_ZERO + GAIN * code) + REMNANT_GAIN * (vbat * FULL_SWING - remnant);
    end else begin
      #(SKIP_LENGTH);
      vc_final = remnant;
    end

    if (!skip || strobe_skips) begin
      noise = 1e-6 * $dist_normal(seed, 0, NOISE_UV);
      above = vc_final + offset + noise > vbat;
      was_skipped = skip;
      was_low = low;
      previous = decision;
      previous_low = vc_low;
      if (late) begin
        #(READY_DELAY) ready = 1'b1;
        #(LATE_DELAY) decision = above;
        vc_low = low;
        if (above && !previous) late_rises++;
        if (!above && previous) late_falls++;
        if (low && !previous_low) late_low_rises++;
        if (!low && previous_low) late_low_falls++;
        #(READY_WIDTH - LATE_DELAY) ready = 1'b0;
      end else begin
        #(LATCH_DELAY) decision = above;
        #(READY_DELAY - LATCH_DELAY) ready = 1'b1;
        #(READY_WIDTH) ready = 1'b0;
      end
    end
  end

  // SH sets VC to VBAT and leaves it floating at TRIG_MIN
  always @(posedge harvest) remnant = vbat;
  always @(negedge harvest) remnant = vbat * swing;

  always @(posedge wake) wakes++;
  always @(posedge ready) readies++;

  // CHECKS
  int checks = 0, failures = 0;
  logic [4:0] expected_code;  // from the final DECISION and SKIP at READY's fall
  logic [3:0] expected_step;
  logic started;

  task automatic check(input string name, input logic condition);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL %s at %0.1f ns (wake=%b harvest=%b code=%0d, expected code %0d step %0d)",
               name, $realtime, wake, harvest, code, expected_code, expected_step);
    end
  endtask

  task automatic expect_start(input logic load, input logic [4:0] value);
    expected_code = load ? value : 5'd16;
    expected_step = load ? 4'd1 : 4'd8;
    started = 1'b0;
  endtask

  always @(posedge ready) begin
    #(SETTLE);
    check("wake low after READY rises", wake === 1'b0);
  end

  // A VC-low top-up keeps code and step and counts as the ignored first
  // decision. A skip counts as neither, also with VC_LOW.
  always @(negedge ready) begin
    if (!was_skipped && (was_low || !started)) begin
      started = 1'b1;
    end else if (!was_skipped) begin
      if (above) expected_code = (expected_code < expected_step) ? 5'd0 : expected_code - expected_step;
      else expected_code = (expected_code + expected_step > 31) ? 5'd31 : expected_code + expected_step;
      if (expected_step > 1) expected_step = expected_step / 2;
    end
    #(SETTLE);
    check("harvest high after READY falls", harvest === 1'b1);
    check("code after READY falls", code === expected_code);

    // Follow the controller after a wrong step, so that each later step is
    // checked on its own
    if (!$isunknown(code)) expected_code = code;
  end

  always @(posedge trig_min) begin
    #(SETTLE);
    check("harvest low after TRIG_MIN", harvest === 1'b0);
  end

  // VIBRATION
  localparam int NORMAL = 0, BOUNCE = 1, MISS_MIN = 2, EARLY_MIN = 4, WEAK = 8, NO_STROBE = 16,
                 READY_BOUNCE = 32, PAUSE = 64;
  logic bounce_at_ready = 1'b0;

  // A glitch on TRIG_TOP while READY is high, after wake has fallen and
  // before harvest rises
  always @(posedge ready) if (bounce_at_ready && trig_top) begin
    #(SETTLE) trig_top = 1'b0;
    #2 trig_top = 1'b1;
  end

  // TRIG_TOP with glitches on its rising edge, 18 ns in all
  task automatic bounce_top();
    trig_top = 1'b1;
    #0.4 trig_top = 1'b0;
    #0.3 trig_top = 1'b1;
    #2.0 trig_top = 1'b0;
    #0.2 trig_top = 1'b1;
    #6.1 trig_top = 1'b0;
    #1.5 trig_top = 1'b1;
    #7.5 trig_top = 1'b0;
    #0.3 trig_top = 1'b1;
  endtask

  task automatic vibrate(input int mode = NORMAL);
    realtime start;
    int wakes_before = wakes, readies_before = readies;
    logic [4:0] code_before = code;
    logic closed = harvest;
    logic woken = bias_ready && !harvest;
    logic held = woken && (mode & NO_STROBE) != 0;  // a skipped wake that never gets READY
    int polls;

    strobe_skips = !(mode & NO_STROBE);
    bounce_at_ready = (mode & READY_BOUNCE) != 0;

    // PAUSE
    if (mode & PAUSE) #(PAUSE_LENGTH) remnant = 0.0;
    start = $realtime;

    // TOP OF CVAR
    if (mode & BOUNCE) bounce_top();
    else trig_top = 1'b1;
    #(SETTLE);
    check(woken ? "wake after TRIG_TOP" : "no wake after TRIG_TOP", wake === woken);
    if (mode & EARLY_MIN) begin
      #100 trig_min = 1'b1;
      #20 trig_min = 1'b0;
      check("wake kept over TRIG_MIN during a top-up", wake === 1'b1);
    end

    // END OF THE TOP-UP
    polls = 0;
    while (woken && readies == readies_before && polls < POLL_LIMIT) begin
      #5 polls++;
    end
    while (ready && polls < POLL_LIMIT) begin
      #5 polls++;
    end
    #(2 * SETTLE);
    if (woken && !held) begin
      check("one READY a wake", readies == readies_before + 1);
      check("wake ended by READY", wake === 1'b0);
    end else begin
      check("no READY", readies == readies_before);
      check(woken ? "wake held without READY" : "wake stays low", wake === woken);
    end
    check("one wake a TRIG_TOP", wakes == wakes_before + woken);
    if (mode & PAUSE) check("VC_LOW held after a top-up from an empty CVAR", vc_low === 1'b1);
    if (woken && !held && was_low) check("code kept by a VC-low top-up", code === code_before);
    #(start + TRIGGER_WIDTH - $realtime) trig_top = 1'b0;

    // BOTTOM OF CVAR
    #(start + PERIOD / 2 - $realtime);
    check("harvest held to TRIG_MIN", harvest === (woken ? !held : closed));
    check(held ? "wake held to TRIG_MIN" : "wake low before TRIG_MIN", wake === held);
    swing = (mode & WEAK) ? WEAK_SWING : FULL_SWING;
    if (!(mode & MISS_MIN)) begin
      trig_min = 1'b1;
      #(SETTLE);
      check("wake low after TRIG_MIN", wake === 1'b0);
      #(TRIGGER_WIDTH - SETTLE) trig_min = 1'b0;
    end
    check("code kept from READY to the next top", code === expected_code);
    if (!woken || held) check("code kept without a top-up", code === code_before);
    #(start + PERIOD - $realtime);
  endtask

  // Vibrate once for each expected code and check the code after each top-up
  int codes[$];

  task automatic run(input string name, input int mode = NORMAL);
    foreach (codes[k]) begin
      vibrate(mode);
      check($sformatf("%s: code %0d after top-up %0d", name, codes[k], k + 1), code === codes[k]);
    end
  endtask

  task automatic power_up(input logic load, input logic [4:0] value, input logic bias = 1'b1);
    rst_n = 1'b0;
    bias_ready = 1'b0;
    {trig_top, trig_min, ready, decision, skip, vc_low} = 6'b0;
    trip_stuck = 1'b0;
    code_load = load;
    code_in = value;
    remnant = 0.0;
    swing = FULL_SWING;
    offset = OFFSET;
    late = 1'b0;
    wakes = 0;
    readies = 0;
    late_rises = 0;
    late_falls = 0;
    late_low_rises = 0;
    late_low_falls = 0;
    expect_start(load, value);
    #1000 rst_n = 1'b1;
    #(SETTLE);
    check(load ? "warm start code" : "cold start code", code === expected_code);
    #(BIAS_START) bias_ready = bias;
    #1000;
  endtask

  // Reset alone, with CVAR still swinging and the last remnant kept
  task automatic reset(input logic load, input logic [4:0] value);
    code_load = load;
    code_in = value;
    expect_start(load, value);
    rst_n = 1'b0;
    #100 rst_n = 1'b1;
    #(SETTLE);
    check(load ? "warm reset code" : "cold reset code", code === expected_code);
  endtask

  // Alternation between the settled pair
  task automatic dither(input string name, input int cycles, input int mode = NORMAL);
    logic [4:0] previous = code;
    for (int k = 0; k < cycles; k++) begin
      vibrate(mode);
      check($sformatf("%s: code in the settled pair", name), code == LOWER || code == UPPER);
      check($sformatf("%s: code alternates", name), code != previous);
      previous = code;
    end
  endtask

  initial begin
    // COLD START
    power_up(0, 5'd3);
    vibrate();
    check("first top-up from an empty CVAR decides above", above === 1'b1);
    check("cold start ignores the first decision", code === 5'd16);
    codes = '{8, 12, 14, 13, 14};
    run("cold search");
    dither("cold start", 6);

    // WARM START
    power_up(1, 5'd20);
    vibrate();
    check("warm start ignores the first decision", code === 5'd20);
    codes = '{19, 18, 17, 16, 15, 14, 13, 14, 13};
    run("warm search");
    power_up(1, 5'd6);
    vibrate();
    check("warm start from below ignores the first decision", code === 5'd6);
    codes = '{7, 8, 9, 10, 11, 12, 13, 14, 13};
    run("warm search from below");
    reset(1, 5'd24);
    vibrate();
    check("warm reset ignores a decision from a full swing", code === 5'd24);
    codes = '{23, 22};
    run("after a warm reset");
    reset(0, 5'd0);
    vibrate();
    check("cold reset ignores a decision from a full swing", code === 5'd16);
    codes = '{8, 12, 14, 13};
    run("after a cold reset");

    // SATURATION
    // An offset of 1 V puts the target beyond either end of the code range.
    power_up(0, 5'd0);
    offset = 1.0;
    codes = '{16, 8, 4, 2, 1, 0, 0, 0};
    run("target below code 0");
    offset = OFFSET;
    codes = '{1, 2, 3};
    run("back from code 0");
    power_up(0, 5'd0);
    offset = -1.0;
    codes = '{16, 24, 28, 30, 31, 31, 31};
    run("target above code 31");
    offset = OFFSET;
    codes = '{30, 29};
    run("back from code 31");
    power_up(1, 5'd31);
    offset = -1.0;
    codes = '{31, 31, 31};
    run("warm start at code 31");
    power_up(1, 5'd0);
    offset = 1.0;
    codes = '{0, 0, 0};
    run("warm start at code 0");
    vbat = 4.1;
    offset = OFFSET;
    power_up(1, 5'd31);
    codes = '{31, 30, 29};
    run("warm start at code 31 with VBAT at 4.1 V");
    vbat = 3.5;

    // SKIP
    power_up(0, 5'd0);
    codes = '{16};
    run("before a skip in the search");
    codes = '{8};
    run("weak swing in the search", WEAK);
    vibrate();
    check("skip in the search keeps the code", code === 5'd8 && was_skipped === 1'b1);
    codes = '{12, 14, 13};
    run("step 4 kept after a skip");
    codes = '{14};
    run("weak swing when settled", WEAK);
    vibrate();
    check("skip when settled keeps the code", code === 5'd14 && was_skipped === 1'b1);
    codes = '{13, 14};
    run("step 1 kept after a skip");
    codes = '{13};
    run("weak swing before a reset", WEAK);
    reset(0, 5'd0);
    vibrate();
    check("skip after a cold reset keeps code 16", code === 5'd16 && was_skipped === 1'b1);
    codes = '{16, 8, 12};
    run("first decision still ignored after a skip");

    // MISSED TRIG_MIN
    power_up(1, 5'd14);
    codes = '{14, 13};
    run("before a missed TRIG_MIN");
    codes = '{14};
    run("top-up before a missed TRIG_MIN", MISS_MIN);
    vibrate();
    check("missed TRIG_MIN keeps the code", code === 5'd14);
    check("no top-up while SH is closed", wakes == 3);
    codes = '{13, 14};
    run("after a missed TRIG_MIN");

    // TRIG_TOP BEFORE BIAS_READY
    power_up(0, 5'd0, 1'b0);
    vibrate();
    check("no top-up before BIAS_READY", wakes == 0 && code === 5'd16);
    trig_top = 1'b1;
    #1000 bias_ready = 1'b1;
    #1000;
    check("no wake when BIAS_READY rises under TRIG_TOP", wake === 1'b0);
    trig_top = 1'b0;
    #(PERIOD - 2000);
    codes = '{16, 8};
    run("first top-ups after BIAS_READY");

    // TRIG_MIN DURING A TOP-UP
    power_up(1, 5'd12);
    codes = '{12, 13};
    run("before TRIG_MIN during a top-up");
    vibrate(EARLY_MIN);
    check("top-up finished over TRIG_MIN", code === 5'd14);
    codes = '{13, 14};
    run("after TRIG_MIN during a top-up");

    // BOUNCING TRIG_TOP
    power_up(0, 5'd0);
    codes = '{16, 8, 12, 14, 13};
    run("bouncing TRIG_TOP in the search", BOUNCE);
    check("one wake for each bouncing TRIG_TOP", wakes == 5);
    dither("bouncing TRIG_TOP", 3, BOUNCE);
    dither("TRIG_TOP glitch while READY is high", 2, READY_BOUNCE);
    check("one wake for each TRIG_TOP with a glitch under READY", wakes == 10);
    check("wake low after a glitch under READY", wake === 1'b0);

    // DECISION AFTER READY
    power_up(0, 5'd0);
    late = 1'b1;
    codes = '{16, 8, 12, 14, 13};
    run("late DECISION in the search");
    dither("late DECISION", 8);
    check("late DECISION rose after READY", late_rises >= 3);
    check("late DECISION fell after READY", late_falls >= 3);
    late = 1'b0;

    // SKIP WITHOUT READY
    power_up(1, 5'd13);
    codes = '{13, 14};
    run("before a skip without READY");
    codes = '{13};
    run("weak swing before a skip without READY", WEAK);
    vibrate(NO_STROBE);
    check("skip without READY keeps the code", code === 5'd13);
    vibrate();
    check("skip with READY next keeps the code", code === 5'd13 && was_skipped === 1'b1);
    codes = '{14, 13};
    run("after a skip without READY");

    // VC-LOW GUARD
    // Every top-up from an empty CVAR decides above, so a decision that was
    // counted would step the code down.
    power_up(0, 5'd0);
    vibrate();
    check("cold start from an empty CVAR sets VC_LOW", was_low === 1'b1 && above === 1'b1);
    check("cold start from an empty CVAR keeps code 16", code === 5'd16);
    codes = '{8};
    run("VC-low top-up counted as the first decision");
    codes = '{8};
    run("pause in the search", PAUSE);
    check("pause in the search sets VC_LOW", was_low === 1'b1 && above === 1'b1);
    codes = '{12, 14, 13};
    run("step 4 kept after a pause");
    dither("before a pause when settled", 3);
    codes = '{code};
    run("pause when settled", PAUSE);
    check("pause when settled sets VC_LOW", was_low === 1'b1 && above === 1'b1);
    dither("after a pause when settled", 4);
    reset(0, 5'd0);
    codes = '{16};
    run("pause after a cold reset", PAUSE);
    codes = '{8, 12, 14, 13};
    run("decision after a pause counted after a cold reset");

    // Code 31 from an empty CVAR at 4.1 V is the overshoot that the guard limits.
    vbat = 4.1;
    power_up(1, 5'd31);
    vibrate();
    check("warm start at code 31 from an empty CVAR sets VC_LOW", was_low === 1'b1 && above === 1'b1);
    check("warm start at code 31 from an empty CVAR keeps code 31", code === 5'd31);
    codes = '{30, 29};
    run("step 1 after a warm start at code 31 from an empty CVAR");
    reset(1, 5'd31);
    vibrate();
    check("warm reset at code 31 ignores its first decision", code === 5'd31);
    codes = '{31};
    run("pause after the ignored first decision", PAUSE);
    codes = '{30};
    run("step 1 after a pause at code 31");
    vbat = 3.5;

    // With TRIP stuck high a top-up from an empty CVAR sets SKIP and VC_LOW
    // together, and the controller takes it as a skip.
    power_up(1, 5'd13);
    codes = '{13, 14, 13};
    run("before TRIP stuck high");
    trip_stuck = 1'b1;
    codes = '{13};
    run("SKIP with VC_LOW when settled", PAUSE);
    check("SKIP and VC_LOW together", was_skipped === 1'b1 && was_low === 1'b1);
    trip_stuck = 1'b0;
    codes = '{14, 13};
    run("step 1 after SKIP with VC_LOW");
    reset(0, 5'd0);
    trip_stuck = 1'b1;
    codes = '{16};
    run("SKIP with VC_LOW after a cold reset", PAUSE);
    check("SKIP and VC_LOW together after a cold reset", was_skipped === 1'b1 && was_low === 1'b1);
    trip_stuck = 1'b0;
    codes = '{16, 8};
    run("first decision still ignored after SKIP with VC_LOW");

    // VC_LOW AFTER READY
    power_up(0, 5'd0);
    late = 1'b1;
    codes = '{16, 8};
    run("late VC_LOW in the search");
    codes = '{8};
    run("late VC_LOW after a pause in the search", PAUSE);
    codes = '{12, 14, 13};
    run("after a late VC_LOW in the search");
    dither("before a late VC_LOW when settled", 2);
    codes = '{code};
    run("late VC_LOW after a pause when settled", PAUSE);
    dither("after a late VC_LOW when settled", 4);
    check("late VC_LOW rose after READY", late_low_rises >= 3);
    check("late VC_LOW fell after READY", late_low_falls >= 3);
    late = 1'b0;

    // RESET WITH VC_LOW HELD
    power_up(1, 5'd14);
    codes = '{14, 13};
    run("before a reset with VC_LOW held");
    codes = '{13};
    run("pause before a reset", PAUSE);
    check("VC_LOW held into the reset", vc_low === 1'b1);
    reset(0, 5'd0);
    check("VC_LOW held over a cold reset", vc_low === 1'b1);
    codes = '{16, 8, 12};
    run("after a cold reset with VC_LOW held");
    codes = '{12};
    run("pause before a warm reset", PAUSE);
    reset(1, 5'd20);
    check("VC_LOW held over a warm reset", vc_low === 1'b1);
    codes = '{20, 19, 18};
    run("after a warm reset with VC_LOW held");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
