// needa_ctrl testbench
`timescale 1ns / 1ps

module needa_ctrl_tb;

  // CLK: the radio's 16 MHz
  localparam realtime Period = 62.5;
  // Comparator: dec unknown from the strobe's rising edge for 20 ns (10 ns on silicon); the
  // logic takes it half a clock after that edge
  localparam realtime DecDelay = 20.0;
  // Comparator floor, mV of rise
  localparam real FloorMv = 5.0;

  // The same bench runs on the RTL and on the mapped netlist (GATES), both with the kit's cell
  // models. Units 0 to 2 keep the default phase lengths; unit 3 (RTL only) has others.
`ifdef GATES
  localparam int Units = 3;
`else
  localparam int Units = 4;
`endif
  // Phase lengths of unit k
  function automatic int n_az(input int k);
    return k == 3 ? 4 : 8;
  endfunction
  function automatic int n_first(input int k);
    return k == 3 ? 2 : 3;
  endfunction
  function automatic int n_step(input int k);
    return k == 3 ? 3 : 5;
  endfunction

  // Copies of the mode logic: unit 0 powers up with every input unknown (reset, comb, seq,
  // level); unit 1 powers up with PD low, so its flop starts unknown as on silicon (r10);
  // unit 2 holds PD high and every other input low from time zero, CLK running (known).
  // Unit 2's levels are declaration initialisers, so none of its inputs moves at time zero.
  localparam logic [Units-1:0] Unit2 = Units'(1) << 2;
  localparam logic [Units-1:0] HighAtZero = {Units{1'bx}} & ~Unit2 | Unit2;
  localparam logic [Units-1:0] LowAtZero = {Units{1'bx}} & ~Unit2;
  logic [Units-1:0] pd_u = HighAtZero, test_u = LowAtZero, g1_u = LowAtZero, g0_u = LowAtZero;
  logic [Units-1:0] hold_u = LowAtZero, alc_u = LowAtZero, clk_u = LowAtZero, dec_u = LowAtZero;
  wire  [Units-1:0] en_u, en_b_u, en_g0_u, en_g0_b_u, en_g1_u, en_g1_b_u;
  wire  [Units-1:0] det_en_u, det_en_b_u, sel_a_u, sel_out_u, run_b_u;
  wire  [Units-1:0] cmp_en_u, cmp_en_b_u, az_u, flr_u, strobe_u;

  int checks = 0;
  int failures = 0;

  // Behavioural detector and comparator, one a unit: the read-out's rise (mV) at each code
  real rise_mv[Units][4];
  real lvl_mv[Units];
  logic [Units-1:0] clk_on = Unit2;
  int strobes[Units];

  for (genvar k = 0; k < Units; k++) begin : unit
    if (k == 3) begin : with_lengths
      needa_ctrl #(.N_az(4), .N_first(2), .N_step(3)) dut (
          .pd(pd_u[k]), .test(test_u[k]), .g1(g1_u[k]), .g0(g0_u[k]), .hold(hold_u[k]),
          .alc(alc_u[k]), .clk(clk_u[k]), .dec(dec_u[k]),
          .en(en_u[k]), .en_b(en_b_u[k]), .en_g0(en_g0_u[k]), .en_g0_b(en_g0_b_u[k]),
          .en_g1(en_g1_u[k]), .en_g1_b(en_g1_b_u[k]), .det_en(det_en_u[k]),
          .det_en_b(det_en_b_u[k]), .sel_a(sel_a_u[k]), .sel_out(sel_out_u[k]),
          .run_b(run_b_u[k]), .cmp_en(cmp_en_u[k]), .cmp_en_b(cmp_en_b_u[k]), .az(az_u[k]),
          .flr(flr_u[k]), .strobe(strobe_u[k])
      );
    end else begin : with_defaults
      needa_ctrl dut (
          .pd(pd_u[k]), .test(test_u[k]), .g1(g1_u[k]), .g0(g0_u[k]), .hold(hold_u[k]),
          .alc(alc_u[k]), .clk(clk_u[k]), .dec(dec_u[k]),
          .en(en_u[k]), .en_b(en_b_u[k]), .en_g0(en_g0_u[k]), .en_g0_b(en_g0_b_u[k]),
          .en_g1(en_g1_u[k]), .en_g1_b(en_g1_b_u[k]), .det_en(det_en_u[k]),
          .det_en_b(det_en_b_u[k]), .sel_a(sel_a_u[k]), .sel_out(sel_out_u[k]),
          .run_b(run_b_u[k]), .cmp_en(cmp_en_u[k]), .cmp_en_b(cmp_en_b_u[k]), .az(az_u[k]),
          .flr(flr_u[k]), .strobe(strobe_u[k])
      );
    end

    // CLK, free-running while clk_on is set; it stops at whatever level it has
    always #(Period / 2) if (clk_on[k]) clk_u[k] = ~clk_u[k];

    // Comparator: a decision on each strobe, from the read-out at the code applied. The strobe
    // is only legal with the comparator and detector on, path b alone closed and no auto-zero;
    // otherwise dec stays unknown and spoils the code.
    realtime flr_moved = 0.0, strobe_rose = 0.0;
    always @(posedge strobe_u[k]) begin : comparator
      logic legal;
      real rise;
      strobes[k]++;
      strobe_rose = $realtime;
      dec_u[k] = 1'bx;
      legal = cmp_en_u[k] === 1'b1 && det_en_u[k] === 1'b1 && sel_out_u[k] === 1'b1 &&
              sel_a_u[k] === 1'b0 && az_u[k] === 1'b0 && flr_u[k] !== 1'bx &&
              en_g1_u[k] !== 1'bx && en_g0_u[k] !== 1'bx &&
              $realtime - flr_moved >= Period / 2;
      if (legal) begin
        rise = rise_mv[k][{en_g1_u[k], en_g0_u[k]}];
        dec_u[k] <= #(DecDelay) flr_u[k] ? rise > FloorMv : rise > lvl_mv[k];
      end
    end
    // flr settled half a clock before a strobe rises and until the decision is taken, unless
    // the search stops (a clear ends the strobe within a nanosecond)
    always @(flr_u[k]) begin
      flr_moved = $realtime;
      #1;
      if (strobe_u[k] === 1'b1 && cmp_en_u[k] === 1'b1 && flr_moved - strobe_rose < Period / 2) begin
        failures++;
        $display("FAIL level t=%0t unit %0d: flr moved during a decision", $time, k);
      end
    end
  end

  int   u = 0;  // the unit under check
  logic sel_ref;  // reference model of the toggle flop; x until the first PD pulse
  logic r10_powered = 1'b0;  // unit 1 has been through its power-up with PD low
  // hold as needa_bias gives it: settled (high with PD low, low with PD high), or fixed
  logic hold_follows = 1'b1;
  logic hold_fixed = 1'b0;

  // The selected unit's pins, by the names of the equations.
  wire pd = pd_u[u], test = test_u[u], g1 = g1_u[u], g0 = g0_u[u], hold = hold_u[u];
  wire alc = alc_u[u], clk = clk_u[u];
  wire en = en_u[u], en_b = en_b_u[u], en_g0 = en_g0_u[u], en_g0_b = en_g0_b_u[u];
  wire en_g1 = en_g1_u[u], en_g1_b = en_g1_b_u[u], det_en = det_en_u[u];
  wire det_en_b = det_en_b_u[u], sel_out = sel_out_u[u];
  wire sel_a = sel_a_u[u];
  wire run_b = run_b_u[u];
  wire cmp_en = cmp_en_u[u], cmp_en_b = cmp_en_b_u[u], az = az_u[u];
  wire flr = flr_u[u], strobe = strobe_u[u];

  // Gated clock of unit 0: its edges are counted, and must be none outside a search
  int   gclk_edges = 0;
  always @(posedge unit[0].with_defaults.dut.gclk) gclk_edges++;


  // One output against its expected level; an x or z output always fails.
  task automatic expect_bit(input string part, input string name, input logic got,
                            input logic want);
    checks++;
    if ($isunknown(got) || got !== want) begin
      failures++;
      $display("FAIL %s t=%0t u=%0d %s = %b, expected %b (pd=%b test=%b g1=%b g0=%b hold=%b alc=%b)",
               part, $time, u, name, got, want, pd, test, g1, g0, hold, alc);
    end
  endtask

  // Every output against its equation outside a search; sel_out against the reference model.
  task automatic check_all(input string part);
    logic e;
    e = ~pd | hold;
    expect_bit(part, "en", en, e);
    expect_bit(part, "en_b", en_b, ~e);
    expect_bit(part, "en_g0", en_g0, g0 & hold);
    expect_bit(part, "en_g0_b", en_g0_b, ~(g0 & hold));
    expect_bit(part, "en_g1", en_g1, g1 & hold);
    expect_bit(part, "en_g1_b", en_g1_b, ~(g1 & hold));
    expect_bit(part, "det_en", det_en, test & ~pd);
    expect_bit(part, "det_en_b", det_en_b, ~(test & ~pd));
    expect_bit(part, "run_b", run_b, pd);
    expect_bit(part, "sel_out", sel_out, sel_ref);
    expect_bit(part, "sel_a", sel_a, ~sel_ref);
    expect_bit(part, "cmp_en", cmp_en, 1'b0);
    expect_bit(part, "cmp_en_b", cmp_en_b, 1'b1);
    expect_bit(part, "az", az, 1'b0);
    expect_bit(part, "flr", flr, 1'b0);
    expect_bit(part, "strobe", strobe, 1'b0);
  endtask

  // Apply one input vector, update the reference model, let it settle for 5 ns.
  // The model: cleared while PD is high, toggled by a falling TEST edge while PD is low.
  // PD falling together with TEST falling is a recovery race on silicon, not a legal vector:
  // then TEST moves first and PD is released 1 ns later, as a tester would.
  task automatic apply(input logic p, input logic t, input logic h1, input logic h0);
    logic t_old, p_old;
    t_old = test_u[u];
    p_old = pd_u[u];
    hold_u[u] = hold_follows ? ~p : hold_fixed;
    if (p === 1'b0 && p_old !== 1'b0) begin
      test_u[u] = t; g1_u[u] = h1; g0_u[u] = h0;
      #1;
      pd_u[u] = p;
    end else begin
      pd_u[u] = p; test_u[u] = t; g1_u[u] = h1; g0_u[u] = h0;
      if (!p && t_old === 1'b1 && t === 1'b0) sel_ref = ~sel_ref;
    end
    if (p) sel_ref = 1'b0;
    #5;
  endtask

  // A vector given as {pd, test, g1, g0}.
  task automatic apply_code(input logic [3:0] v);
    apply(v[3], v[2], v[1], v[0]);
  endtask

  // The tester procedure at one code: a PD pulse, then the first TEST-high period reads the
  // input (path a), the second the output tap (path b); TEST stays high at its end.
  task automatic tester_procedure(input string part, input logic [1:0] c);
    apply(1'b1, 1'b0, c[1], c[0]);  // PD 1
    check_all(part);
    apply(1'b0, 1'b0, c[1], c[0]);  // then 0
    check_all(part);
    apply(1'b0, 1'b1, c[1], c[0]);  // TEST 1: RF-off and input readings
    check_all(part);
    expect_bit(part, "sel_out reads the input", sel_out, 1'b0);
    expect_bit(part, "det_en in the first TEST-high period", det_en, 1'b1);
    apply(1'b0, 1'b0, c[1], c[0]);  // TEST 0
    check_all(part);
    apply(1'b0, 1'b1, c[1], c[0]);  // then 1: output readings
    check_all(part);
    expect_bit(part, "sel_out reads the output tap", sel_out, 1'b1);
  endtask

  // ---- level mode ------------------------------------------------------------------------

  // What the outputs show in one clock of a search (code is the code applied)
  typedef struct packed {
    logic det_en, cmp_en, az, sel_a, sel_out, flr, strobe;
    logic [1:0] code;
  } view_t;

  function automatic view_t view(input logic det, input logic cmp, input logic zero,
                                 input logic path_a, input logic path_b, input logic floor,
                                 input logic strb, input logic [1:0] code);
    return {det, cmp, zero, path_a, path_b, floor, strb, code};
  endfunction

  // Every output against a view; the groups follow hold, the rest as in check_all.
  task automatic check_view(input string part, input view_t w);
    logic e;
    e = ~pd | hold;
    expect_bit(part, "en", en, e);
    expect_bit(part, "en_b", en_b, ~e);
    expect_bit(part, "en_g1", en_g1, w.code[1] & hold);
    expect_bit(part, "en_g1_b", en_g1_b, ~(w.code[1] & hold));
    expect_bit(part, "en_g0", en_g0, w.code[0] & hold);
    expect_bit(part, "en_g0_b", en_g0_b, ~(w.code[0] & hold));
    expect_bit(part, "det_en", det_en, w.det_en);
    expect_bit(part, "det_en_b", det_en_b, ~w.det_en);
    expect_bit(part, "sel_a", sel_a, w.sel_a);
    expect_bit(part, "sel_out", sel_out, w.sel_out);
    expect_bit(part, "cmp_en", cmp_en, w.cmp_en);
    expect_bit(part, "cmp_en_b", cmp_en_b, ~w.cmp_en);
    expect_bit(part, "az", az, w.az);
    expect_bit(part, "flr", flr, w.flr);
    expect_bit(part, "strobe", strobe, w.strobe);
    expect_bit(part, "run_b", run_b, pd);
  endtask

  // Outside a search: the mode logic's equations, code G1:G0
  function automatic view_t idle_view();
    return view(~pd & test, 1'b0, 1'b0, ~sel_ref, sel_ref, 1'b0, 1'b0, {g1, g0});
  endfunction

  // After a search: detector and comparator off, the found code. The same with code 0 while
  // ALC is high with no search yet, or after PD or TEST fell with ALC high
  function automatic view_t held_view(input logic [1:0] code);
    return view(1'b0, 1'b0, 1'b0, ~sel_ref, sel_ref, 1'b0, 1'b0, code);
  endfunction

  // The code a search must find: the highest whose rise is at most LVL, or code 0 when
  // the rise at code 2 does not exceed the floor (no carrier)
  function automatic logic [1:0] wanted_code(input int k);
    logic [1:0] c = 2'd0;
    if (rise_mv[k][2] <= FloorMv) return 2'd0;
    for (int i = 0; i < 4; i++) if (rise_mv[k][i] <= lvl_mv[k]) c = 2'(i);
    return c;
  endfunction

  // Clock k of a search (0 = the first with the detector on): the phases' outputs
  function automatic view_t search_view(input int k, input logic [1:0] found);
    int az_end, strobe_floor, strobe_g1, strobe_g0;
    az_end = n_az(u);
    strobe_floor = az_end + n_first(u);
    strobe_g1 = strobe_floor + 2;
    strobe_g0 = strobe_g1 + 1 + n_step(u);
    if (k < 0) return held_view(2'd0);
    if (rise_mv[u][2] <= FloorMv && k > strobe_floor) return held_view(2'd0);
    if (k > strobe_g0) return held_view(found);
    return view(1'b1, 1'b1, k < az_end, 1'b0, k >= az_end, k >= az_end && k <= strobe_floor,
                k == strobe_floor || k == strobe_g1 || k == strobe_g0,
                k <= strobe_g1 ? 2'd2 : {found[1], 1'b1});
  endfunction

  // Clocks from a search's first to its held code
  function automatic int search_clocks();
    return n_az(u) + n_first(u) + n_step(u) + 4;
  endfunction

  // Drive the level pins of the selected unit; hold settled
  task automatic drive(input logic p, input logic t, input logic a);
    if (!p && test_u[u] === 1'b1 && t === 1'b0) sel_ref = ~sel_ref;
    if (p) sel_ref = 1'b0;
    pd_u[u] = p; test_u[u] = t; alc_u[u] = a; hold_u[u] = ~p;
  endtask

  // Wait for a falling CLK edge, then offset ns into the period
  task automatic at_phase(input realtime offset);
    @(negedge clk);
    #(offset);
  endtask

  // Observe clocks with the view that search_view gives, each at mid-period (falling edge).
  // edges counts CLK's rising edges since ALC rose; clock k of the search follows edge k + 3.
  task automatic observe(input string part, inout int edges, input int last, input logic [1:0] found);
    while (edges - 3 < last) begin
      @(posedge clk);
      edges++;
      @(negedge clk);
      #3;
      check_view(part, search_view(edges - 3, found));
    end
  endtask

  // One whole search: ALC rises offset ns after a falling CLK edge, then clock by clock
  // against the phases; the held code, the time to it, the strobe count; then ALC falls.
  task automatic search(input string part, input realtime offset);
    logic [1:0] found;
    int edges = 0;
    int first_strobes;
    realtime t_alc, t_held;
    found = wanted_code(u);
    first_strobes = strobes[u];
    at_phase(offset);
    drive(1'b0, 1'b0, 1'b1);
    t_alc = $realtime;
    #1;
    check_view(part, held_view(2'd0));
    t_held = 1.0e9;
    fork
      begin
        @(negedge cmp_en);
        t_held = $realtime;
      end
    join_none
    observe(part, edges, search_clocks() + 3, found);
    disable fork;
    expect_bit(part, "found code", {en_g1, en_g0} == found, 1'b1);
    expect_bit(part, "strobes", strobes[u] - first_strobes == (rise_mv[u][2] <= FloorMv ? 1 : 3), 1'b1);
    // ALC to held code: within the search's clocks, 3 of them for the synchroniser
    expect_bit(part, "ALC to held code", t_held - t_alc <= (search_clocks() + 3) * Period + 2.0, 1'b1);
    if (u == 0) expect_bit(part, "ALC to held code within 1.5 us", t_held - t_alc <= 1502.0, 1'b1);
    // The code holds with the clock stopped, then ALC low returns G1:G0 at once
    #(3 * Period);
    check_view(part, held_view(rise_mv[u][2] <= FloorMv ? 2'd0 : found));
    drive(1'b0, 1'b0, 1'b0);
    #5;
    check_view(part, idle_view());
  endtask

  // Set the read-outs of the selected unit (mV of rise over RF-off, codes 0 to 3)
  task automatic readouts(input real r0, input real r1, input real r2, input real r3);
    rise_mv[u][0] = r0; rise_mv[u][1] = r1; rise_mv[u][2] = r2; rise_mv[u][3] = r3;
  endtask

  // Each LVL against the selected unit's read-outs: under all, at and about each, above all
  task automatic every_lvl(input string part);
    real lvls[$];
    realtime offset = 3.0;
    lvls.push_back(0.5 * rise_mv[u][0]);
    for (int c = 0; c < 4; c++) begin
      lvls.push_back(rise_mv[u][c] - 0.5);
      lvls.push_back(rise_mv[u][c]);
      lvls.push_back(rise_mv[u][c] + 0.5);
    end
    lvls.push_back(rise_mv[u][3] + 100.0);
    foreach (lvls[i]) begin
      lvl_mv[u] = lvls[i];
      search(part, offset);
      // ALC at another point of the CLK period each time, clear of the rising edge
      offset = offset + 23.0;
      if (offset > 58.0) offset = offset - 56.0;
      if (offset > 29.0 && offset < 33.5) offset = offset + 5.0;
    end
  endtask

  // Start a search and stop observing after clock k (k < 0: before it starts)
  task automatic search_until(input string part, input int k, input logic [1:0] found);
    int edges = 0;
    at_phase(7.0);
    drive(1'b0, 1'b0, 1'b1);
    observe(part, edges, k, found);
  endtask

  // Several clocks with the outputs fixed at one view
  task automatic stays(input string part, input int clocks, input view_t w);
    for (int i = 0; i < clocks; i++) begin
      #(Period);
      check_view(part, w);
    end
  endtask

  initial begin : run
    // ---- reset: power-up with every input unknown, then PD high --------------------------
    u = 0;
    sel_ref = 1'bx;
    clk_on = Unit2;
    for (int k = 0; k < Units; k++) begin
      strobes[k] = 0;
      for (int c = 0; c < 4; c++) rise_mv[k][c] = 0.0;
      lvl_mv[k] = 0.0;
    end
    // Unit 3 waits in power-down
    for (int k = 3; k < Units; k++) begin
      pd_u[k] = 1'b1; test_u[k] = 1'b0; g1_u[k] = 1'b0; g0_u[k] = 1'b0; hold_u[k] = 1'b0;
      alc_u[k] = 1'b0; clk_u[k] = 1'b0; dec_u[k] = 1'b0;
    end
    #10;
    pd_u[0] = 1'b1;  // PD rises; TEST, G1, G0, ALC, CLK and dec still unknown
    hold_u[0] = 1'b0;  // the output ramp at rest
    sel_ref = 1'b0;
    #5;
    // In power-down every output is known whatever the other inputs are.
    expect_bit("reset", "en", en, 1'b0);
    expect_bit("reset", "en_b", en_b, 1'b1);
    expect_bit("reset", "en_g0", en_g0, 1'b0);
    expect_bit("reset", "en_g0_b", en_g0_b, 1'b1);
    expect_bit("reset", "en_g1", en_g1, 1'b0);
    expect_bit("reset", "en_g1_b", en_g1_b, 1'b1);
    expect_bit("reset", "det_en", det_en, 1'b0);
    expect_bit("reset", "det_en_b", det_en_b, 1'b1);
    expect_bit("reset", "sel_out", sel_out, 1'b0);
    expect_bit("reset", "sel_a", sel_a, 1'b1);
    expect_bit("reset", "run_b", run_b, 1'b1);
    expect_bit("reset", "cmp_en", cmp_en, 1'b0);
    expect_bit("reset", "cmp_en_b", cmp_en_b, 1'b1);
    expect_bit("reset", "az", az, 1'b0);
    expect_bit("reset", "flr", flr, 1'b0);
    expect_bit("reset", "strobe", strobe, 1'b0);
    // Inputs take known levels, CLK starts, TEST and ALC toggle while PD stays high: still all
    // known, still reset.
    for (int k = 0; k < Units; k++) begin
      if (k == 2) continue;
      clk_u[k] = 1'b0;
      dec_u[k] = 1'b0;
    end
    clk_on = '1;
    for (int i = 0; i < 16; i++) begin
      alc_u[0] = i[3];
      apply(1'b1, i[0], i[1], i[2]);
      check_all("reset");
      #(Period);
      check_all("reset");
    end
    alc_u[0] = 1'b0;

    // ---- comb: all 32 combinations, from several predecessors ------------------------------
    // Counting up, counting down, and a stride that changes several inputs at once, each with
    // hold fixed low and then high.
    hold_follows = 1'b0;
    for (int h = 0; h < 2; h++) begin
      hold_fixed = h[0];
      for (int i = 0; i < 16; i++) begin
        apply_code(i[3:0]);
        check_all("comb");
      end
      for (int i = 15; i >= 0; i--) begin
        apply_code(i[3:0]);
        check_all("comb");
      end
      for (int i = 0; i < 16; i++) begin
        apply_code(4'((i * 7 + 3) % 16));
        check_all("comb");
      end
    end
    hold_follows = 1'b1;

    // ---- ramp: PD rises at code 2 while the output ramp is still up -------------------------
    apply(1'b0, 1'b0, 1'b1, 1'b0);
    hold_follows = 1'b0;
    hold_fixed = 1'b1;
    apply(1'b1, 1'b0, 1'b1, 1'b0);
    check_all("ramp");
    expect_bit("ramp", "en while the ramp falls", en, 1'b1);
    expect_bit("ramp", "en_g1 while the ramp falls", en_g1, 1'b1);
    expect_bit("ramp", "det_en_b at once", det_en_b, 1'b1);
    expect_bit("ramp", "run_b at once", run_b, 1'b1);
    hold_fixed = 1'b0;
    apply(1'b1, 1'b0, 1'b1, 1'b0);
    check_all("ramp");
    expect_bit("ramp", "en once the ramp is down", en, 1'b0);
    expect_bit("ramp", "en_g1 once the ramp is down", en_g1, 1'b0);
    hold_follows = 1'b1;
    // Gray code with PD held low, so TEST edges toggle sel_out under every gain code.
    for (int i = 0; i < 16; i++) begin
      logic [2:0] gray;
      gray = 3'(i ^ (i >> 1));
      apply(1'b0, gray[2], gray[1], gray[0]);
      check_all("comb");
    end

    // ---- seq: sel_out over TEST periods after a PD pulse -----------------------------------
    apply(1'b1, 1'b0, 1'b1, 1'b1);
    check_all("seq");
    apply(1'b0, 1'b0, 1'b1, 1'b1);
    check_all("seq");
    for (int k = 0; k < 10; k++) begin
      apply(1'b0, 1'b1, 1'b1, 1'b1);
      check_all("seq");
      expect_bit("seq", "sel_out (period parity)", sel_out, k[0]);
      apply(1'b0, 1'b0, 1'b1, 1'b1);
      check_all("seq");
    end
    // A PD pulse in the middle of a TEST-high period clears sel_out, and it stays clear
    // while PD is high, through TEST edges.
    apply(1'b0, 1'b1, 1'b0, 1'b1);
    apply(1'b0, 1'b0, 1'b0, 1'b1);  // sel_out now 1 after an odd count
    apply(1'b0, 1'b1, 1'b0, 1'b1);
    check_all("seq");
    apply(1'b1, 1'b1, 1'b0, 1'b1);
    check_all("seq");
    apply(1'b1, 1'b0, 1'b0, 1'b1);
    check_all("seq");
    apply(1'b1, 1'b1, 1'b0, 1'b1);
    check_all("seq");
    apply(1'b0, 1'b1, 1'b0, 1'b1);
    check_all("seq");
    expect_bit("seq", "sel_out after PD in TEST-high", sel_out, 1'b0);
    expect_bit("gclk", "no gated clock with ALC low", gclk_edges == 0, 1'b1);

    // ---- r10: power-up with PD low, stray TEST edges, then the tester procedure -------------
    // Unit 1 has run since time 0 with PD low and stray TEST edges (r10_powerup below):
    // its flop's state is unknown since PD never rose.
    wait (r10_powered);
    u = 1;
    #5;
    // The tester procedure at code 3, then the output readings at each code
    tester_procedure("r10", 2'b11);
    for (int c = 0; c < 4; c++) begin
      apply(1'b0, 1'b1, c[1], c[0]);
      check_all("r10");
      expect_bit("r10", "sel_out holds through code changes", sel_out, 1'b1);
    end
    // A stray TEST edge spoils the order; the next PD pulse restores it.
    apply(1'b0, 1'b0, 1'b1, 1'b1);
    apply(1'b0, 1'b1, 1'b1, 1'b1);
    apply(1'b0, 1'b0, 1'b1, 1'b1);  // a stray pulse: the next TEST-high would read the output
    check_all("r10");
    expect_bit("r10", "sel_out swapped by a stray TEST pulse", sel_out, 1'b1);
    apply(1'b1, 1'b0, 1'b1, 1'b1);
    apply(1'b0, 1'b0, 1'b1, 1'b1);
    apply(1'b0, 1'b1, 1'b1, 1'b1);
    check_all("r10");
    expect_bit("r10", "sel_out reads the input after a stray edge and PD", sel_out, 1'b0);
    apply(1'b0, 1'b0, 1'b1, 1'b1);
    apply(1'b0, 1'b1, 1'b1, 1'b1);
    check_all("r10");
    expect_bit("r10", "sel_out reads the output tap after a stray edge and PD", sel_out, 1'b1);

    // ---- known: unit 2, in power-down with every input known from time zero, ALC low --------
    // Its clears are held at their level from the start and never see an edge: every output
    // known in power-down, after PD falls and through the test procedure, then a first search.
    u = 2;
    sel_ref = 1'b0;
    check_all("known");
    tester_procedure("known", 2'b00);
    apply(1'b0, 1'b0, 1'b0, 1'b0);
    #(Period);
    check_all("known");
    readouts(20.0, 30.0, 45.0, 62.0);
    lvl_mv[2] = 40.0;
    search("known, first search", 13.0);

    // ---- level: searches on unit 0, G1:G0 at code 1 -----------------------------------------
    u = 0;
    apply(1'b1, 1'b0, 1'b0, 1'b1);
    apply(1'b0, 1'b0, 1'b0, 1'b1);
    #(Period);
    check_all("level");

    // Each LVL against sets of read-outs: even steps, the small step between codes 2 and 3
    // of the fast corner, a small set near the floor
    readouts(20.0, 30.0, 45.0, 62.0);
    every_lvl("level set 1");
    readouts(60.0, 75.0, 120.0, 152.0);
    every_lvl("level set 2");
    readouts(6.0, 7.5, 9.0, 11.0);
    every_lvl("level set 3");

    // No carrier: every rise under the floor ends at code 0 whatever LVL
    readouts(0.0, 0.0, 0.0, 0.0);
    lvl_mv[0] = 40.0;
    search("no carrier", 11.0);
    readouts(1.0, 2.0, FloorMv, 7.0);  // the rise at code 2 does not exceed the floor
    lvl_mv[0] = 100.0;
    search("no carrier, rise at the floor", 40.0);
    readouts(1.0, 2.0, FloorMv + 0.5, 7.0);  // just over it: a normal search, code 3
    search("carrier just over the floor", 52.0);

    // ALC with TEST high: test mode as before and no search, then none when TEST falls
    readouts(20.0, 30.0, 45.0, 62.0);
    lvl_mv[0] = 40.0;
    at_phase(9.0);
    drive(1'b0, 1'b1, 1'b0);
    #5;
    drive(1'b0, 1'b1, 1'b1);
    stays("ALC with TEST high", 30, idle_view());
    drive(1'b0, 1'b0, 1'b1);  // TEST falls with ALC high: not an ALC edge, code 0
    stays("TEST falls with ALC high", 30, held_view(2'd0));
    drive(1'b0, 1'b0, 1'b0);
    #(Period);
    search("search after TEST", 20.0);

    // TEST rising in the middle of a search: test mode at once, no search after it
    for (int k = 0; k < 3; k++) begin
      int stop;
      stop = k == 0 ? 4 : k == 1 ? n_az(0) + n_first(0) : search_clocks() - 2;
      search_until("TEST mid-search", stop, wanted_code(0));
      #3;
      drive(1'b0, 1'b1, 1'b1);
      #5;
      check_view("TEST mid-search", idle_view());
      stays("TEST mid-search", 10, idle_view());
      drive(1'b0, 1'b0, 1'b1);
      stays("after TEST mid-search", 30, held_view(2'd0));
      drive(1'b0, 1'b0, 1'b0);
      #(Period);
    end

    // PD in the middle of a search: everything cleared at once; PD falling with ALC high is
    // not an ALC edge
    for (int k = 0; k < 3; k++) begin
      int stop;
      stop = k == 0 ? 2 : k == 1 ? n_az(0) + n_first(0) : search_clocks() - 2;
      search_until("PD mid-search", stop, wanted_code(0));
      #3;
      drive(1'b1, 1'b0, 1'b1);
      #5;
      check_view("PD mid-search", idle_view());
      stays("PD mid-search", 10, idle_view());
      drive(1'b0, 1'b0, 1'b1);
      stays("PD falls with ALC high", 30, held_view(2'd0));
      drive(1'b0, 1'b0, 1'b0);
      #(Period);
    end

    // ALC falling in the middle of a search (once while a strobe is high): G1:G0 at once;
    // the next ALC edge starts a whole new search
    for (int k = 0; k < 4; k++) begin
      int stop;
      stop = k == 0 ? 0 : k == 1 ? n_az(0) + n_first(0) : k == 2 ? n_az(0) + 1 : search_clocks() - 2;
      search_until("ALC low mid-search", stop, wanted_code(0));
      #3;
      drive(1'b0, 1'b0, 1'b0);
      #5;
      check_view("ALC low mid-search", idle_view());
      stays("ALC low mid-search", 5, idle_view());
      search("search after ALC low", 15.0 + 9.0 * k);
    end

    // CLK stopped before ALC rises: nothing starts; once it runs, the whole search follows
    begin
      int edges;
      edges = 0;
      at_phase(5.0);
      clk_on[0] = 1'b0;
      drive(1'b0, 1'b0, 1'b1);
      stays("CLK stopped, ALC high", 30, held_view(2'd0));
      clk_on[0] = 1'b1;
      observe("CLK started with ALC high", edges, search_clocks() + 3, wanted_code(0));
      drive(1'b0, 1'b0, 1'b0);
      #(Period);
    end

    // CLK stopped in the middle of a search, high and then low (once while a strobe is high):
    // the outputs hold; when it runs again the search goes on where it stopped
    for (int k = 0; k < 3; k++) begin
      int edges;
      int stop;
      view_t frozen;
      edges = 0;
      stop = k == 0 ? 5 : k == 1 ? n_az(0) + n_first(0) : search_clocks() - 3;
      at_phase(7.0);
      drive(1'b0, 1'b0, 1'b1);
      observe("CLK stopped mid-search", edges, stop, wanted_code(0));
      #(k[0] ? 2.0 : 33.0);  // CLK low, or high after the next rising edge
      clk_on[0] = 1'b0;
      if (!k[0]) edges++;
      frozen = search_view(edges - 3, wanted_code(0));
      // The strobe is the second half of a clock: none with CLK stopped high
      if (!k[0]) frozen.strobe = 1'b0;
      stays("CLK stopped mid-search", 20, frozen);
      clk_on[0] = 1'b1;
      observe("CLK restarted", edges, search_clocks() + 3, wanted_code(0));
      drive(1'b0, 1'b0, 1'b0);
      #(Period);
    end

    // No gated clock in power-down or amplify mode, in test mode, or once the code holds
    begin
      int counted;
      counted = gclk_edges;
      drive(1'b1, 1'b0, 1'b0);
      #(10 * Period);
      drive(1'b1, 1'b0, 1'b1);
      #(10 * Period);
      drive(1'b0, 1'b0, 1'b0);
      #(10 * Period);
      drive(1'b0, 1'b1, 1'b1);
      #(10 * Period);
      drive(1'b0, 1'b0, 1'b0);
      #(Period);
      expect_bit("gclk", "no gated clock in power-down, amplify or test mode", gclk_edges == counted, 1'b1);
      search_until("gclk", search_clocks() + 1, wanted_code(0));
      counted = gclk_edges;
      #(20 * Period);
      expect_bit("gclk", "no gated clock once the code holds", gclk_edges == counted, 1'b1);
      drive(1'b0, 1'b0, 1'b0);
      #(Period);
    end

`ifndef GATES
    // Other phase lengths (unit 3, RTL only): the parameters set every phase
    u = 3;
    clk_on[3] = 1'b1;
    g1_u[3] = 1'b1; g0_u[3] = 1'b0; dec_u[3] = 1'b0; alc_u[3] = 1'b0; test_u[3] = 1'b0;
    apply(1'b1, 1'b0, 1'b1, 1'b0);
    apply(1'b0, 1'b0, 1'b1, 1'b0);
    #(Period);
    readouts(20.0, 30.0, 45.0, 62.0);
    every_lvl("level, other lengths");
`endif

    // A bench that checked nothing has failed.
    if (checks < 1000) begin
      failures++;
      $display("FAIL only %0d checks ran", checks);
    end
    $display("needa_ctrl_tb: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // A bench that hangs has failed
  initial begin : watchdog
    #(2.0e6);
    $display("FAIL the bench ran past 2 ms");
    $display("failures = %0d", failures + 1);
    $finish;
  end

  // R10 power-up of unit 1: PD low from the start, stray TEST edges. sel_out is not checked
  // (its level is not defined), the combinational outputs are.
  initial begin : r10_powerup
    pd_u[1] = 1'b0; test_u[1] = 1'b0; g1_u[1] = 1'b1; g0_u[1] = 1'b0; hold_u[1] = 1'b1;
    alc_u[1] = 1'b0; clk_u[1] = 1'b0; dec_u[1] = 1'b0;
    #3;
    for (int k = 0; k < 3; k++) begin
      test_u[1] = 1'b1; #2;
      if (en_u[1] !== 1'b1 || det_en_u[1] !== 1'b1 || en_g1_u[1] !== 1'b1 || en_g0_u[1] !== 1'b0) begin
        failures++;
        $display("FAIL r10 power-up t=%0t: en=%b det_en=%b en_g1=%b en_g0=%b", $time, en_u[1],
                 det_en_u[1], en_g1_u[1], en_g0_u[1]);
      end
      checks++;
      test_u[1] = 1'b0; #2;
    end
    r10_powered = 1'b1;
  end

endmodule
