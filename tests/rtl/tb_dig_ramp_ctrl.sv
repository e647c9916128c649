// ---------------------------------------------------------------- tb_dig_ramp_ctrl.sv
// Model-driven self-checking testbench of the conversion control
// ----------------------------------------------------------------

`timescale 1ns / 1ps

module tb_dig_ramp_ctrl;

  localparam real CLOCK_NS     = 125.0;
  localparam int  TRACK_CLOCKS = 32;
  localparam int  HOLD_CLOCKS  = 5;
  localparam int  LATENCY      = 2;
  localparam int  FRAME_CLOCKS = 1000;
  localparam int  RELEASE      = TRACK_CLOCKS + HOLD_CLOCKS;
  localparam int  MAX_CASES    = 4096;

  // phase_t of dig_ramp_ctrl, in its order
  localparam logic [2:0] IDLE    = 3'd0;
  localparam logic [2:0] TRACK   = 3'd1;
  localparam logic [2:0] HOLD    = 3'd2;
  localparam logic [2:0] CONVERT = 3'd3;
  localparam logic [2:0] DONE    = 3'd4;

  localparam int RAMP  = 0;
  localparam int LIVE  = 1;
  localparam int NEVER = 2;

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

  // ---------------------------------------------------------------- case list

  int     cases = 0;
  string  case_name     [MAX_CASES];
  real    case_vin      [MAX_CASES];
  int     case_channel  [MAX_CASES];
  int     case_drive    [MAX_CASES];
  longint case_trip_ps  [MAX_CASES];
  int     case_code     [MAX_CASES];
  int     case_overflow [MAX_CASES];
  int     case_underflow[MAX_CASES];

  task automatic read_cases();
    string  path, line, name, drive;
    real    volts;
    int     channel, want_code, want_over, want_under, fields, file, line_number = 0;
    int     listed = -1;
    longint trip;

    if (!$value$plusargs("cases=%s", path)) begin
      $display("error: no +cases=FILE given");
      $fatal(2);
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: cannot open %s", path);
      $fatal(2);
    end

    while ($fgets(line, file)) begin
      line_number++;
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
      if (listed >= 0) begin
        $display("error: %s line %0d follows the end of the list: %s", path, line_number, line);
        $fatal(2);
      end
      if ($sscanf(line, "end %d", listed) == 1) continue;
      listed = -1;
      fields = $sscanf(line, "%s %f %d %s %d %d %d %d", name, volts, channel, drive, trip,
                       want_code, want_over, want_under);
      if (fields != 8 || cases == MAX_CASES || channel < 0 || channel > 3 ||
          !(drive == "ramp" || drive == "live" || drive == "never")) begin
        $display("error: %s line %0d cannot be read: %s", path, line_number, line);
        $fatal(2);
      end
      case_name[cases]      = name;
      case_vin[cases]       = volts;
      case_channel[cases]   = channel;
      case_drive[cases]     = drive == "ramp" ? RAMP : drive == "live" ? LIVE : NEVER;
      case_trip_ps[cases]   = trip;
      case_code[cases]      = want_code;
      case_overflow[cases]  = want_over;
      case_underflow[cases] = want_under;
      cases++;
    end
    $fclose(file);
    if (listed < 0) begin
      $display("error: %s has no end line, so it may be cut short", path);
      $fatal(2);
    end
    if (listed != cases) begin
      $display("error: %s holds %0d cases and its end line gives %0d", path, cases, listed);
      $fatal(2);
    end
    $display("%0d cases from %s", cases, path);
  endtask

  function automatic int find(input string name);
    for (int i = 0; i < cases; i++)
      if (case_name[i] == name) return i;
    $display("error: the case list has no %s", name);
    $fatal(2);
    return -1;
  endfunction

  // ---------------------------------------------------------------- behavioural comparator

  // cmp reads untripped (high) while clamped and while the ramp is held at
  // its start above the held level. It falls at the model's trip time after
  // the release, or after the clamp lets go for an input below the start.
  int active = 0;

  always @(posedge cmp_live) begin : live_trip
    if (case_drive[active] == LIVE) begin
      #(case_trip_ps[active] / 1000.0);
      cmp = 1'b0;
    end
  end

  always @(negedge reset) begin : ramp_trip
    if (rst_n && case_drive[active] == RAMP) begin
      #(case_trip_ps[active] / 1000.0);
      cmp = 1'b0;
    end
  end

  always @(negedge cmp_live or posedge reset) begin
    disable live_trip;
    disable ramp_trip;
    cmp = 1'b1;
  end

  // ---------------------------------------------------------------- monitor

  int edges = 0;

  always @(posedge clk) edges++;

  // one record a conversion, cleared at each track rise
  int         track_rise = -1, track_fall, live_rise, live_fall, en_off;
  int         reset_fall, reset_rise, ready_rise;
  logic [3:0] en_track;
  bit         en_steady;
  string      phases;

  int         track_rises   = 0;
  int         en_faults     = 0;
  int         clamp_faults  = 0;
  int         result_faults = 0;
  bit         watching      = 0;

  logic       track_last = 1'b0, reset_last = 1'b1, ready_last = 1'b0, live_last = 1'b0;
  logic       rst_n_last = 1'b1;
  logic [2:0] phase_last = IDLE;
  logic [11:0] result_last;

  function automatic string letter(input logic [2:0] phase);
    case (phase)
      IDLE:    return "I";
      TRACK:   return "T";
      HOLD:    return "H";
      CONVERT: return "C";
      DONE:    return "D";
      default: return "?";
    endcase
  endfunction

  always @(negedge clk) begin
    if (track && !track_last) begin
      track_rise  = edges;
      track_rises++;
      en_track    = en;
      en_steady   = 1;
      track_fall  = -1;
      live_rise   = -1;
      live_fall   = -1;
      en_off      = -1;
      reset_fall  = -1;
      reset_rise  = -1;
      ready_rise  = -1;
      phases      = "";
      phase_last  = 3'bxxx;
    end
    if (track_rise >= 0) begin
      if (!track && track_last)    track_fall = edges;
      if (cmp_live && !live_last)  live_rise  = edges;
      if (!cmp_live && live_last)  live_fall  = edges;
      if (!reset && reset_last)    reset_fall = edges;
      if (reset && !reset_last)    reset_rise = edges;
      if (ready && !ready_last)    ready_rise = edges;
      if (en_off < 0 && en === 4'd0) en_off = edges;
      else if (en_off < 0)           en_steady &= en === en_track;
      else                           en_steady &= en === 4'd0;
      if (dut.phase !== phase_last) phases = {phases, letter(dut.phase)};
    end

    if (watching && rst_n) begin
      if ($countones(en) > 1 || (!reset && en !== 4'd0)) en_faults++;
      if ((cmp_live && track) || (!reset && !cmp_live) || (!reset && track)) clamp_faults++;
      if (rst_n_last && ready_last && !track && {ready, overflow, underflow, code} !== result_last)
        result_faults++;
    end

    track_last  = track;
    reset_last  = reset;
    ready_last  = ready;
    live_last   = cmp_live;
    rst_n_last  = rst_n;
    phase_last  = dut.phase;
    result_last = {ready, overflow, underflow, code};
  end

  // ---------------------------------------------------------------- checks

  // Stimulus and checks step 1 ns after the falling edge, so the monitor
  // above has taken its sample of that edge first.
  task automatic tick();
    @(negedge clk);
    #1;
  endtask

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

  // Clock of ready counted from the track rise
  function automatic int ready_clock(input int index);
    if (case_underflow[index]) return RELEASE;
    return RELEASE + case_code[index] + LATENCY + 1;
  endfunction

  // Wait at most limit clocks for a track rise after the edge given
  task automatic await_track(input int after, input int limit, output bit seen);
    seen = 0;
    for (int i = 0; i < limit && !seen; i++) begin
      tick();
      seen = track_rise > after;
    end
  endtask

  // Follow the conversion begun at the last track rise to its end and
  // check it against case index on the given channel. Returns at the
  // first clock after ready, when the next conversion can begin.
  task automatic follow(input string name, input int index, input int channel);
    bit seen = 0;
    string label = name;
    bit under = case_underflow[index];

    if (name != case_name[index]) label = {name, " (", case_name[index], ")"};

    for (int i = 0; i < RELEASE + 600 && !seen; i++) begin
      tick();
      seen = ready_rise >= 0;
    end
    check({label, ": ready"}, seen);
    if (!seen) return;
    tick();

    $display({"%-32s vin %.4f V  ch %0d  code %3d (%3d)  overflow %b (%0d)  underflow %b (%0d)",
              "  ready at %0d (%0d)"},
             label, case_vin[index], channel, code, case_code[index], overflow, case_overflow[index],
             underflow, case_underflow[index], ready_rise - track_rise, ready_clock(index));
    check({label, ": code"}, code === 9'(case_code[index]));
    check({label, ": overflow"}, overflow === 1'(case_overflow[index]));
    check({label, ": underflow"}, underflow === 1'(case_underflow[index]));
    check({label, ": ready clock"}, ready_rise - track_rise == ready_clock(index));
    check({label, ": mux channel, then off"}, en_steady && en_track === 4'b0001 << channel);
    check({label, ": mux off after the first hold clock"}, en_off - track_rise == TRACK_CLOCKS + 1);
    check({label, ": track clocks"}, track_fall - track_rise == TRACK_CLOCKS);
    check({label, ": comparator released"}, live_rise - track_rise == TRACK_CLOCKS + 1);
    if (under) begin
      check({label, ": ramp not released"}, reset_fall < 0 && reset === 1'b1);
      check({label, ": phases in order"}, phases == "THDI");
    end else begin
      check({label, ": ramp release"}, reset_fall - track_rise == RELEASE);
      check({label, ": ramp stopped at ready"}, reset_rise == ready_rise);
      check({label, ": phases in order"}, phases == "THCDI");
    end
    check({label, ": comparator clamped after done"},
          live_fall == ready_rise + 1 && cmp_live === 1'b0);
    check({label, ": ramp held after done"}, reset === 1'b1 && track === 1'b0 && en === 4'd0);
    check({label, ": result kept"}, ready === 1'b1 && code === 9'(case_code[index]) &&
          overflow === 1'(case_overflow[index]) && underflow === 1'(case_underflow[index]));
  endtask

  // set by convert_start for its caller
  int start_edge;
  bit started;

  // One conversion from a start pressed in idle, which was low since the
  // last conversion began, so the track phase must follow at the next clock
  task automatic convert(input string name, input int index);
    convert_start(name, index);
    if (!started) return;
    check({name, ": track at the next clock"}, track_rise == start_edge + 1);
    follow(name, index, case_channel[index]);
  endtask

  // Start a conversion and stop once it is in the given phase
  task automatic run_to(input string name, input int index, input logic [2:0] phase);
    bit seen = 0;
    convert_start(name, index);
    for (int i = 0; i < RELEASE + 600 && !seen; i++) begin
      tick();
      seen = dut.phase === phase;
    end
    check({name, ": phase reached"}, seen);
  endtask

  // Press start for one clock
  task automatic convert_start(input string name, input int index);
    active = index;
    sel    = 2'(case_channel[index]);
    tick();
    start = 1'b1;
    start_edge = edges;
    await_track(start_edge, 4, started);
    start = 1'b0;
    check({name, ": track starts"}, started);
  endtask

  // Reset asserted off the clock edge, held, and released
  task automatic pulse_reset(input string name);
    int earlier = failed;
    #30 rst_n = 1'b0;
    #1 check_idle({name, ": at once"});
    repeat (3) tick();
    check_idle({name, ": held"});
    rst_n = 1'b1;
    repeat (2) tick();
    check_idle({name, ": after release"});
    $display("%-32s outputs %0s", name, failed == earlier ? "idle" : "not idle");
  endtask

  // ---------------------------------------------------------------- sequence

  int        conversions = 0;
  int        watchdog    = 0;
  bit        seen;
  int        index, recover, rise;
  int        held[4];
  string     held_names[4] = '{"fixed_350mv", "start_below", "ramp_end_above", "fixed_850mv"};
  string     phase_names[5] = '{"idle", "track", "hold", "convert", "done"};
  logic [2:0] phase_codes[5] = '{IDLE, TRACK, HOLD, CONVERT, DONE};

  initial begin
    read_cases();
    watchdog = (cases + 40) * 1200;

    // Power-up and reset
    repeat (3) tick();
    #20 rst_n = 1'b0;
    #1 check_idle("reset from power-up");
    repeat (3) tick();
    check_idle("reset held");
    rst_n = 1'b1;
    repeat (3) tick();
    check_idle("idle after reset");
    watching = 1;

    // Every case from the list, one start each
    for (int i = 0; i < cases; i++) begin
      convert(case_name[i], i);
      conversions++;
    end

    // Held start: one conversion every FRAME_CLOCKS clocks, with the
    // channel and the input changed between frames
    foreach (held[n]) held[n] = find(held_names[n]);
    repeat (3) tick();
    active = held[0];
    sel    = 2'(case_channel[held[0]]);
    tick();
    start = 1'b1;
    rise = edges;
    await_track(rise, 4, seen);
    check("held start: track at the next clock", seen && track_rise == rise + 1);
    foreach (held[n]) begin
      if (n > 0) begin
        rise = track_rise;
        await_track(rise, FRAME_CLOCKS + 10, seen);
        $display("held start: frame %0d began %0d clocks after the last", n, track_rise - rise);
        check($sformatf("held start: frame %0d period", n), seen && track_rise - rise == FRAME_CLOCKS);
      end
      conversions++;
      follow($sformatf("held start frame %0d", n), held[n], case_channel[held[n]]);
      active = held[(n + 1) % 4];
      sel    = 2'(case_channel[held[(n + 1) % 4]]);
    end
    rise = track_rise;
    tick();
    start = 1'b0;
    await_track(rise, FRAME_CLOCKS + 10, seen);
    check("held start: no conversion after release", !seen);

    // Start released in track and pressed again during the conversion:
    // the next conversion must begin at the second clock after ready
    index   = find("fixed_600mv");
    recover = find("code_510");
    convert_start("start pressed again", index);
    conversions++;
    repeat (RELEASE + 20) tick();
    start = 1'b1;
    follow("start pressed again, first", index, case_channel[index]);
    active = recover;
    sel    = 2'(case_channel[recover]);
    rise   = ready_rise;
    await_track(track_rise, 4, seen);
    check("start pressed again: next track two clocks after ready", seen && track_rise == rise + 2);
    tick();
    start = 1'b0;
    conversions++;
    follow("start pressed again, second", recover, case_channel[recover]);

    // Start pulsed during a conversion and low again before its end
    index = find("fixed_350mv");
    convert_start("start pulsed", index);
    conversions++;
    repeat (RELEASE + 5) tick();
    start = 1'b1;
    tick();
    start = 1'b0;
    follow("start pulsed", index, case_channel[index]);
    rise = track_rise;
    await_track(rise, FRAME_CLOCKS + 10, seen);
    check("start pulsed: no second conversion", !seen);

    // sel changed in track, hold and convert: en stays on the sampled channel
    index = find("fixed_850mv");
    convert_start("sel changed", index);
    conversions++;
    repeat (5) begin
      tick();
      sel = sel + 2'd1;
    end
    repeat (TRACK_CLOCKS - 5) tick();
    sel = sel + 2'd1;
    repeat (HOLD_CLOCKS + 10) tick();
    sel = sel + 2'd1;
    follow("sel changed", index, case_channel[index]);
    index = find("fixed_600mv");
    convert("sel changed, next conversion", index);
    conversions++;

    // Reset in every phase, then a whole conversion
    index   = find("fixed_600mv");
    recover = find("start_plus_lsb");
    foreach (phase_names[p]) begin
      if (phase_codes[p] == IDLE) begin
        convert_start("reset in idle", index);
        follow("reset in idle", index, case_channel[index]);
        repeat (4) tick();
        check("reset in idle: result held", ready === 1'b1 && dut.phase === IDLE);
      end else begin
        run_to({"reset in ", phase_names[p]}, index, phase_codes[p]);
        if (phase_codes[p] == HOLD) repeat (2) tick();
        if (phase_codes[p] == CONVERT) repeat (50) tick();
      end
      conversions++;
      pulse_reset({"reset in ", phase_names[p]});
      convert({"after reset in ", phase_names[p]}, recover);
      conversions++;
    end

    // Whole-run monitors
    check("en one-hot and off while converting", en_faults == 0);
    check("comparator clamped in track, released in convert", clamp_faults == 0);
    check("result held until the next track phase", result_faults == 0);
    check("no conversion without a start", track_rises == conversions);
    $display("%0d conversions, %0d track phases", conversions, track_rises);

    $display("reset unknowns: %0d", reset_unknowns);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  always @(posedge clk) begin
    if (watchdog > 0 && edges > watchdog) begin
      $display("FAIL time-out after %0d clocks", edges);
      $display("reset unknowns: %0d", reset_unknowns);
      $display("%0d passed, %0d failed", passed, failed + 1);
      $fatal(1);
    end
  end

endmodule
