// ---------------------------------------------------------------- tb_dig_ramp_ctrl.sv
// Self-checking testbench of the conversion control
// ----------------------------------------------------------------

`timescale 1ns / 1ps

module tb_dig_ramp_ctrl;

  localparam real CLOCK_NS    = 125.0;
  localparam real VRAMP0      = 0.25;
  localparam real LSB         = 2.5e-3;
  localparam real TRIP_NS     = 60.0;
  localparam int  RELEASE     = 37;
  localparam int  TO_READY    = 3;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic [1:0] sel   = 2'd0;
  logic       cmp   = 1'b1;
  logic [8:0] code;
  logic       ready;
  logic       overflow;
  logic       underflow;
  logic [3:0] en;
  logic       track;
  logic       reset;
  logic       cmp_live;

  int passed         = 0;
  int failed         = 0;
  int reset_unknowns = 0;

  dig_ramp_ctrl dut (.*);

  always #(CLOCK_NS / 2) clk = ~clk;

  // ---------------------------------------------------------------- behavioural comparator

  // The ramp starts at VRAMP0 when reset falls and rises one LSB a clock.
  // cmp falls TRIP_NS after the ramp passes vin, and reads untripped (high)
  // while the comparator is clamped.
  real vin = 0.6;

  always @(negedge reset) begin : ramp
    if (vin >= VRAMP0) begin
      #((vin - VRAMP0) / LSB * CLOCK_NS + TRIP_NS);
      cmp = 1'b0;
    end
  end

  always @(posedge reset) begin
    disable ramp;
    #(TRIP_NS) cmp = !cmp_live || vin >= VRAMP0;
  end

  always @(posedge cmp_live) #(TRIP_NS) cmp = vin >= VRAMP0;
  always @(negedge cmp_live) #(TRIP_NS) cmp = 1'b1;

  // ---------------------------------------------------------------- monitor

  int   edges = 0;
  int   track_rise, track_fall, reset_fall, ready_rise;
  logic [3:0] en_in_track;
  int   en_faults = 0;
  int   clamp_faults = 0;
  logic track_last = 1'b0, reset_last = 1'b1, ready_last = 1'b0;

  always @(posedge clk) edges++;

  always @(negedge clk) begin
    if (track && !track_last) begin
      track_rise  = edges;
      en_in_track = en;
    end
    if (!track && track_last) track_fall = edges;
    if (!reset && reset_last) reset_fall = edges;
    if (ready && !ready_last) ready_rise = edges;
    if (rst_n && $countones(en) > 1) en_faults++;
    if (rst_n && !reset && track) en_faults++;
    if (rst_n && cmp_live && track) clamp_faults++;
    if (rst_n && !reset && !cmp_live) clamp_faults++;
    track_last = track;
    reset_last = reset;
    ready_last = ready;
  end

  // ---------------------------------------------------------------- checks

  task automatic check(input string name, input bit ok);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s at %0t ps", name, $realtime);
    end
  endtask

  task automatic check_idle(input string name);
    int unknown = 0;
    foreach (code[i]) unknown += $isunknown(code[i]);
    unknown += $isunknown(ready) + $isunknown(overflow) + $isunknown(underflow);
    foreach (en[i]) unknown += $isunknown(en[i]);
    unknown += $isunknown(track) + $isunknown(reset) + $isunknown(cmp_live);
    reset_unknowns += unknown;
    check({name, ": no unknown output"}, unknown == 0);
    check({name, ": idle outputs"}, code === 9'd0 && ready === 1'b0 && overflow === 1'b0 &&
          underflow === 1'b0 && en === 4'd0 && track === 1'b0 && reset === 1'b1 &&
          cmp_live === 1'b0);
  endtask

  // Start one conversion and wait for ready. start was low since the last
  // conversion began, so the track phase must follow at the next clock.
  task automatic convert(input string name, input real volts, input logic [1:0] channel,
                         input int want_code, input bit want_over, input bit want_under);
    int want_ready;
    int start_edge;
    bit seen = 0;
    vin = volts;
    cmp = vin >= VRAMP0;
    sel = channel;
    @(negedge clk) start = 1'b1;
    start_edge = edges;
    for (int i = 0; i < 1100 && !seen; i++) begin
      @(negedge clk);
      seen = track;
    end
    start = 1'b0;
    check({name, ": track starts"}, seen);
    check({name, ": track at the next clock"}, track_rise == start_edge + 1);
    seen = 0;
    for (int i = 0; i < 600 && !seen; i++) begin
      @(negedge clk);
      seen = ready;
    end
    check({name, ": ready"}, seen);
    if (!seen) return;

    if (want_under) want_ready = track_rise + RELEASE;
    else if (want_over) want_ready = track_rise + RELEASE + 514;
    else want_ready = track_rise + RELEASE + want_code + TO_READY;

    $display("%-24s vin %.4f V  code %3d  overflow %b  underflow %b  ready after %0d clocks",
             name, volts, code, overflow, underflow, ready_rise - track_rise);
    check({name, ": code"}, code === 9'(want_code));
    check({name, ": overflow"}, overflow === want_over);
    check({name, ": underflow"}, underflow === want_under);
    check({name, ": mux channel"}, en_in_track === 4'b0001 << channel);
    check({name, ": track clocks"}, track_fall - track_rise == 32);
    check({name, ": ready clock"}, ready_rise == want_ready);
    if (!want_under) check({name, ": ramp release"}, reset_fall - track_rise == RELEASE);
    repeat (2) @(negedge clk);
    check({name, ": ramp held after done"}, reset === 1'b1 && track === 1'b0 && en === 4'd0);
    check({name, ": comparator clamped after done"}, cmp_live === 1'b0);
    check({name, ": result kept"}, ready === 1'b1 && code === 9'(want_code));
  endtask

  function automatic real lsb_above(input real k);
    return VRAMP0 + k * LSB;
  endfunction

  // ---------------------------------------------------------------- sequence

  int rises[3];

  initial begin
    repeat (3) @(negedge clk);
    #20 rst_n = 1'b0;
    #1 check_idle("reset from power-up");
    repeat (3) @(negedge clk);
    check_idle("reset held");
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check_idle("idle after reset");

    convert("below vramp0",       0.2,              2'd2, 0,   0, 1);
    convert("at vramp0",          VRAMP0,           2'd0, 0,   0, 0);
    convert("vramp0 + 1 LSB",     lsb_above(1),     2'd1, 1,   0, 0);
    convert("vramp0 + 2.4 LSB",   lsb_above(2.4),   2'd3, 2,   0, 0);
    convert("mid range",          lsb_above(200),   2'd3, 200, 0, 0);
    convert("0.85 V",             0.85,             2'd0, 240, 0, 0);
    convert("code 510",           lsb_above(510),   2'd1, 510, 0, 0);
    convert("code 511",           lsb_above(511),   2'd2, 511, 0, 0);
    convert("above ramp end",     1.6,              2'd2, 511, 1, 0);

    // Held start: one conversion every 1000 clocks
    vin = 0.6;
    cmp = 1'b1;
    sel = 2'd1;
    repeat (1000) @(negedge clk);
    start = 1'b1;
    foreach (rises[n]) begin
      rises[n] = track_rise;
      for (int i = 0; i < 1100 && rises[n] == track_rise; i++) @(negedge clk);
      rises[n] = track_rise;
    end
    start = 1'b0;
    $display("held start: track phases %0d and %0d clocks apart", rises[1] - rises[0], rises[2] - rises[1]);
    check("held start: period", rises[1] - rises[0] == 1000 && rises[2] - rises[1] == 1000);
    for (int i = 0; i < 600 && !ready; i++) @(negedge clk);
    check("held start: code", ready === 1'b1 && code === 9'd140);

    // Reset in the middle of a conversion
    repeat (1000) @(negedge clk);
    vin = 1.2;
    start = 1'b1;
    repeat (100) @(negedge clk);
    start = 1'b0;
    check("reset during conversion: converting", reset === 1'b0);
    #30 rst_n = 1'b0;
    #1 check_idle("reset during conversion");
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    check_idle("idle after second reset");

    check("en one-hot and off while converting", en_faults == 0);
    check("comparator clamped in track, released in convert", clamp_faults == 0);

    $display("reset unknowns: %0d", reset_unknowns);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed) $fatal(1);
    $finish;
  end

  initial begin
    #20ms;
    $display("FAIL time-out");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1);
  end

endmodule
