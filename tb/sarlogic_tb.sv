`timescale 1ns/1ps

module sarlogic_tb;

  localparam int N_AZ = 4;
  localparam int BIT9_CYCLE = 2 + N_AZ;
  localparam int END_CYCLE = 12 + N_AZ;
  localparam int LAST_PHASE = 2 * END_CYCLE + 5;
  localparam int NEVER = 1000;
  localparam string LEGEND = "comp_en az msb_hold lsb_reset track eoc plate[9:0] d[9:0]";

  logic       clk = 1'b0;
  logic       start = 1'b0;
  logic       pd = 1'b0;
  logic       comp = 1'b0;
  logic [9:0] d;
  logic       eoc;
  logic       comp_en;
  logic       az;
  logic       msb_hold;
  logic       lsb_reset;
  logic       track;
  logic [9:0] plate;

  sarlogic dut (
    .clk(clk), .start(start), .pd(pd), .comp(comp), .d(d), .eoc(eoc), .comp_en(comp_en), .az(az),
    .msb_hold(msb_hold), .lsb_reset(lsb_reset), .track(track), .plate(plate)
  );

  wire [25:0] outputs = {comp_en, az, msb_hold, lsb_reset, track, eoc, plate, d};

  real         period = 1000.0;
  real         half = 500.0;
  string       test = "codes";
  int unsigned seed = 1;
  int unsigned random_state = 1;
  bit          clock_running = 1'b1;
  bit          judging = 1'b0;
  int          conversions = 0;
  real         vin = 0.0;
  realtime     pd_rose_at = 0.0;
  int unsigned moves = 0;

  // random numbers of the bench's own, so that a run repeats whatever the simulator seeds
  function automatic int unsigned draw();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state;
  endfunction

  function automatic int below(int limit);
    return int'(draw() % limit);
  endfunction

  task automatic fail(string what);
    $display("BENCH FAIL %s at %0.1f ns (test %s)", what, $realtime, test);
    $finish;
  endtask

  // clock
  task automatic run_clock();
    forever begin
      #(half);
      if (clock_running) clk = ~clk;
    end
  endtask

  // comparator model
  // The output is noise until a quarter period after the plates, track or comp_en last moved, so a decision
  // latched on the wrong edge or from a stale plate gives a wrong code.
  function automatic logic decision();
    if (!comp_en || track) return draw() % 2 == 1;
    return vin > real'(plate);
  endfunction

  task automatic settle(int unsigned move);
    #(period / 4.0);
    if (move == moves) comp = decision();
  endtask

  initial forever begin
    @(plate, track, comp_en);
    moves = moves + 1;
    comp = draw() % 2 == 1;
    fork settle(moves); join_none
  end

  // change times
  realtime track_at = -1.0;
  realtime plate_at = -1.0;
  realtime node_at = -1.0;
  realtime any_at = -1.0;

  // An always block whose body reads none of its events is taken as combinational by Verilator and never
  // wakes, so these monitors wait in loops.
  initial forever @(track) track_at = $realtime;
  initial forever @(plate) plate_at = $realtime;
  initial forever @(msb_hold, lsb_reset) node_at = $realtime;
  initial forever @(outputs) any_at = $realtime;
  initial forever @(posedge comp_en) if (judging) conversions++;

  // moves on one edge
  // Plates and track may fall together only with both node switches closed, as in the reset cycle after an abort.
  task automatic same_edge(realtime edge_at);
    #1;
    if (plate_at >= edge_at && track_at >= edge_at && !(msb_hold && lsb_reset && node_at < edge_at))
      fail("track and a plate moved on one edge with a node floating");
    if (plate_at >= edge_at && node_at >= edge_at) fail("a node switch and a plate moved on one edge");
  endtask

  initial forever @(clk) if (judging) fork same_edge($realtime); join_none

  // conversion table
  // Phase 2n follows the rising edge of cycle n and 2n + 1 its falling edge, and cycle 0 is the reset cycle.
  // d shows the bit registers during a conversion, and bit 0 holds the last result until the end cycle.
  function automatic logic [25:0] table_at(int phase, int code, logic [9:0] prior);
    logic [9:0] levels;
    logic [9:0] result;
    for (int k = 0; k < 10; k++) begin
      int raise = k == 9 ? 2 * (1 + N_AZ) + 1 : 2 * (BIT9_CYCLE + 9 - k) + 1;
      int decide = k == 0 ? 2 * END_CYCLE : 2 * (BIT9_CYCLE + 10 - k);
      levels[k] = phase >= raise && phase <= 2 * END_CYCLE && !(k > 0 && phase >= decide && !code[k]);
      if (phase >= decide) result[k] = code[k];
      else if (k == 0) result[k] = prior[0];
      else result[k] = phase >= 2;
    end
    return {phase < 2 * END_CYCLE,
            phase >= 3 && phase <= 2 * (1 + N_AZ),
            !(phase >= 3 && phase < 2 * END_CYCLE),
            !(phase >= 1 && phase < 2 * END_CYCLE),
            phase >= 2 && phase < 2 * BIT9_CYCLE,
            phase >= 2 * END_CYCLE,
            levels,
            result};
  endfunction

  task automatic check_safe(string when);
    if (comp_en !== 1'b0 || eoc !== 1'b0 || az !== 1'b0 || msb_hold !== 1'b1 || lsb_reset !== 1'b1)
      fail($sformatf("pd %s: %s = %b, not safe", when, LEGEND, outputs));
  endtask

  function automatic real offset();
    return 1.0 + real'(below($rtoi(period) - 2));
  endfunction

  function automatic int code_of(real level);
    if (level < 1.0) return 0;
    if (level >= 1023.0) return 1023;
    return $rtoi(level);
  endfunction

  // One conversion, started by a rising START or, with pd high and START high, by the release of pd.
  // The reset cycle begins at the third rising edge, and phases -4 to -1 are the two cycles before it.
  // An abort raises pd at abort_after ns past the edge of abort_phase and returns with pd high.
  task automatic convert(real level, int abort_phase = NEVER, real abort_after = 0.0, bit stop_clock = 1'b0,
                         int start_low_phase = NEVER, int start_again_phase = NEVER);
    int          code = code_of(level);
    int          counted = conversions;
    realtime     trigger_at;
    realtime     edge_at;
    realtime     checked_at;
    logic [25:0] expected;
    logic [9:0]  prior;
    vin = level;
    if (pd) begin
      if (!start) fail("bench: release without START");
      clock_running = 1'b1;
      repeat (3) @(posedge clk);
      if (any_at > pd_rose_at) fail("an output moved while pd was high");
      #(offset());
      pd = 1'b0;
    end else begin
      if (start) begin
        start = 1'b0;
        repeat (3) @(posedge clk);
        if (conversions != counted) fail("START high after a conversion started another");
      end
      @(posedge clk);
      #(offset());
      start = 1'b1;
    end
    trigger_at = $realtime;
    checked_at = trigger_at;
    prior = d;

    @(posedge clk);
    for (int phase = -4; phase <= LAST_PHASE; phase++) begin
      if (phase > -4) begin
        if (phase % 2 == 0) @(posedge clk);
        else @(negedge clk);
      end
      edge_at = $realtime;
      #1;
      if (phase < 0) begin
        if (any_at >= trigger_at) fail("an output moved before the reset cycle");
      end else begin
        if (any_at > checked_at && any_at < edge_at) fail("an output moved between clock edges");
        expected = table_at(phase, code, prior);
        if (outputs !== expected)
          fail($sformatf("phase %0d of code %0d: %s = %b, table %b", phase, code, LEGEND, outputs, expected));
      end
      checked_at = $realtime;
      if (phase == start_low_phase || phase == start_again_phase) begin
        #(half / 2.0);
        start = phase == start_again_phase;
      end
      if (phase == abort_phase) begin
        #(abort_after - 1.0);
        abort(stop_clock);
        return;
      end
    end
    if (conversions != counted + 1) fail("START gave more than one conversion");
  endtask

  // pd with the clock running or stopped at the same instant
  task automatic abort(bit stop_clock);
    logic       held_track = track;
    logic [9:0] held_plate = plate;
    logic [9:0] held_d = d;
    pd = 1'b1;
    if (stop_clock) clock_running = 1'b0;
    pd_rose_at = $realtime;
    #1;
    check_safe("at once");
    if (track !== held_track || plate !== held_plate || d !== held_d) fail("pd moved track, a plate or d");
    if (stop_clock) #(5.0 * period);
    else repeat (3 + below(3)) @(posedge clk);
    #1;
    check_safe("held");
    if (any_at > pd_rose_at) fail("an output moved while pd was high");
  endtask

  // release with START low: nothing moves and no conversion starts
  task automatic release_quiet(bit while_stopped);
    realtime quiet_from = $realtime;
    int      started = conversions;
    start = 1'b0;
    if (while_stopped) begin
      #(offset());
      pd = 1'b0;
      #(2.0 * period);
      clock_running = 1'b1;
    end else begin
      clock_running = 1'b1;
      @(posedge clk);
      #(offset());
      pd = 1'b0;
    end
    repeat (4) @(posedge clk);
    #1;
    if (any_at >= quiet_from) fail("an output moved at the release of pd");
    if (conversions != started) fail("the release of pd started a conversion");
  endtask

  // START high for three conversion lengths starts nothing more
  task automatic hold_start(int expected);
    start = 1'b1;
    repeat (3 * (END_CYCLE + 1)) @(posedge clk);
    if (conversions != expected) fail($sformatf("%0d conversions where %0d were due", conversions, expected));
  endtask

  function automatic real level_of(int code);
    return real'(code) + 0.05 + 0.9 * real'(below(1000)) / 1000.0;
  endfunction

  // codes against the comparator model, 0 to 1023 in a shuffled order after the named ones
  task automatic run_codes();
    int named[6] = '{0, 255, 256, 511, 512, 1023};
    int order[1024];
    foreach (order[i]) order[i] = i;
    for (int i = 1023; i > 0; i--) begin
      int j = below(i + 1);
      int swap = order[i];
      order[i] = order[j];
      order[j] = swap;
    end
    foreach (named[i]) convert(level_of(named[i]), NEVER, 0.0, 1'b0, 2 * i + 1);
    foreach (order[i]) begin
      int choice = below(4);
      if (choice == 0) convert(level_of(order[i]));
      else if (choice == 1) begin
        // a START edge that the synchroniser passes before the end cycle is ignored
        convert(level_of(order[i]), NEVER, 0.0, 1'b0, 3, 4 + below(2 * END_CYCLE - 6));
      end else convert(level_of(order[i]), NEVER, 0.0, 1'b0, below(LAST_PHASE + 1));
    end
    convert(1023.9);
    convert(0.01);
  endtask

  // pd in every phase of a conversion
  task automatic run_pd(bit stop_clock);
    real after[3] = '{1.5, half / 2.0, half - 2.0};
    for (int cycle = -2; cycle <= END_CYCLE + 1; cycle++) begin
      for (int which = 0; which < 6; which++) begin
        int phase = 2 * cycle + which / 3;
        int how = below(3);
        int start_low = phase > 0 && below(2) == 1 ? below(phase) : NEVER;
        convert(level_of(below(1024)), phase, after[which % 3], stop_clock, start_low);
        if (how == 0) begin
          release_quiet(stop_clock && below(2) == 1);
          convert(level_of(below(1024)));
        end else begin
          int started = conversions;
          if (!start) start = 1'b1;
          convert(level_of(below(1024)));
          hold_start(started + 1);
        end
      end
    end
  endtask

  // START held high through the release of pd
  task automatic run_start_pd();
    int started;

    // high before pd rises
    convert(level_of(700));
    started = conversions;
    @(posedge clk);
    #(half / 2.0);
    abort(1'b0);
    convert(level_of(300));
    hold_start(started + 1);

    // rising a few cycles before the release
    convert(level_of(5));
    started = conversions;
    start = 1'b0;
    abort(1'b0);
    repeat (6) @(posedge clk);
    #(half / 3.0);
    start = 1'b1;
    convert(level_of(1000));
    hold_start(started + 1);

    // held through an abort in the fifth trial, clock running and stopped
    for (int stop_clock = 0; stop_clock < 2; stop_clock++) begin
      for (int trial = 0; trial < 4; trial++) begin
        convert(level_of(below(1024)), 2 * (BIT9_CYCLE + 4) + trial / 2, trial % 2 == 1 ? half - 2.0 : 1.5,
                1'(stop_clock));
        started = conversions;
        convert(level_of(below(1024)));
        hold_start(started + 1);
      end
    end

    // pd in idle with START high
    for (int i = 0; i < 8; i++) begin
      convert(level_of(below(1024)));
      started = conversions;
      repeat (below(3)) @(posedge clk);
      #(offset() / 2.0);
      abort(1'(i % 2));
      convert(level_of(below(1024)));
      hold_start(started + 1);
    end
  endtask

  // watchdog
  initial begin
    #1;
    #(60000.0 * period);
    $display("BENCH FAIL watchdog at %0.1f ns (test %s)", $realtime, test);
    $finish;
  end

  initial begin
    void'($value$plusargs("test=%s", test));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("period_ns=%f", period));
    half = period / 2.0;
    random_state = seed == 0 ? 1 : seed;
    fork run_clock(); join_none

    // Gate-level runs start from random states, so pd rises only after time zero and nothing is judged before.
    #(0.3 * period);
    pd = 1'b1;
    #1;
    check_safe("after time zero");
    judging = 1'b1;
    repeat (4) @(posedge clk);
    #(half / 2.0);
    pd = 1'b0;
    repeat (4) @(posedge clk);
    if (comp_en !== 1'b0 || eoc !== 1'b0) fail("a conversion started without START");
    convert(level_of(512));

    case (test)
      "codes": run_codes();
      "pd_running": run_pd(1'b0);
      "pd_stopped": run_pd(1'b1);
      "start_pd": run_start_pd();
      default: fail($sformatf("unknown test %s", test));
    endcase

    $display("conversions %0d", conversions);
    $display("BENCH PASS");
    $finish;
  end

endmodule
