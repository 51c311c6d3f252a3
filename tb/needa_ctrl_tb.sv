// Self-checking bench of needa_ctrl (Icarus: iverilog -g2012).
//
// Parts, each counted in one failure total printed as "failures = N":
//   reset  - power-up with every pin unknown, then PD high with the output ramp down (hold
//            low, as needa_bias holds it in power-down): every output must be known (no x
//            or z) and at its power-down level, and stay so while TEST, G1, G0 move.
//   comb   - every one of the 32 PD/TEST/G1/G0/hold combinations, visited from several
//            predecessors, each output against its equation and sel_out against a
//            reference model of the toggle flop.
//   ramp   - PD high with the ramp still up: en and the gain groups stay on.
//   seq    - sel_out over ten TEST periods after a PD pulse, and a PD pulse in the middle.
//   r10    - design review R10: power-up with PD low (sel_out unknown) and stray TEST
//            edges, then the tester procedure: PD 1 then 0; TEST 1 reads the input
//            (sel_out = 0); TEST 0 then 1 reads the output tap (sel_out = 1).
// Compiled against rtl/needa_ctrl.sv, or against the Yosys-mapped netlist with the kit's
// cell models (sh logic/logic_bench.sh gates), since both define module needa_ctrl.
`timescale 1ns / 1ps

module needa_ctrl_tb;

  // Two copies: unit 0 powers up with every input unknown (reset, comb, seq); unit 1 powers
  // up with PD low, so its flop starts unknown as on silicon (r10).
  logic [1:0] pd_u, test_u, g1_u, g0_u, hold_u;
  wire  [1:0] en_u, en_b_u, en_g0_u, en_g0_b_u, en_g1_u, en_g1_b_u;
  wire  [1:0] det_en_u, det_en_b_u, sel_out_u, sel_out_b_u, run_b_u;

  for (genvar u = 0; u < 2; u++) begin : unit
    needa_ctrl dut (
        .pd(pd_u[u]), .test(test_u[u]), .g1(g1_u[u]), .g0(g0_u[u]), .hold(hold_u[u]),
        .en(en_u[u]), .en_b(en_b_u[u]), .en_g0(en_g0_u[u]), .en_g0_b(en_g0_b_u[u]),
        .en_g1(en_g1_u[u]), .en_g1_b(en_g1_b_u[u]), .det_en(det_en_u[u]),
        .det_en_b(det_en_b_u[u]), .sel_out(sel_out_u[u]), .sel_out_b(sel_out_b_u[u]),
        .run_b(run_b_u[u])
    );
  end

  int   u = 0;  // the unit under check
  int   checks   = 0;
  int   failures = 0;
  logic sel_ref;  // reference model of the toggle flop; x until the first PD pulse
  logic r10_powered = 1'b0;  // unit 1 has been through its power-up with PD low
  // hold as needa_bias gives it: settled (high with PD low, low with PD high), or fixed
  logic hold_follows = 1'b1;
  logic hold_fixed = 1'b0;

  // The selected unit's pins, by the names of the equations.
  wire pd = pd_u[u], test = test_u[u], g1 = g1_u[u], g0 = g0_u[u], hold = hold_u[u];
  wire en = en_u[u], en_b = en_b_u[u], en_g0 = en_g0_u[u], en_g0_b = en_g0_b_u[u];
  wire en_g1 = en_g1_u[u], en_g1_b = en_g1_b_u[u], det_en = det_en_u[u];
  wire det_en_b = det_en_b_u[u], sel_out = sel_out_u[u], sel_out_b = sel_out_b_u[u];
  wire run_b = run_b_u[u];

  // One output against its expected level; an x or z output always fails.
  task automatic expect_bit(input string part, input string name, input logic got,
                            input logic want);
    checks++;
    if ($isunknown(got) || got !== want) begin
      failures++;
      $display("FAIL %s t=%0t %s = %b, expected %b (pd=%b test=%b g1=%b g0=%b hold=%b)", part,
               $time, name, got, want, pd, test, g1, g0, hold);
    end
  endtask

  // Every output against its equation; sel_out against the reference model.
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
    expect_bit(part, "sel_out_b", sel_out_b, ~sel_ref);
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

  initial begin : run
    int seen_unknown;

    // ---- reset: power-up with every input unknown, then PD high --------------------------
    u = 0;
    sel_ref = 1'bx;
    #10;
    pd_u[0] = 1'b1;  // PD rises; TEST, G1, G0 still unknown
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
    expect_bit("reset", "sel_out_b", sel_out_b, 1'b1);
    expect_bit("reset", "run_b", run_b, 1'b1);
    // Inputs take known levels and TEST toggles while PD stays high: still all known, still reset.
    for (int i = 0; i < 8; i++) begin
      apply(1'b1, i[0], i[1], i[2]);
      check_all("reset");
    end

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

    // ---- r10: power-up with PD low, stray TEST edges, then the tester procedure -------------
    // Unit 1 has run since time 0 with PD low and stray TEST edges (r10_powerup below):
    // its flop's state is unknown since PD never rose.
    wait (r10_powered);
    u = 1;
    #5;
    // The tester procedure, G1:G0 at code 3.
    apply(1'b1, 1'b0, 1'b1, 1'b1);  // PD 1
    check_all("r10");
    apply(1'b0, 1'b0, 1'b1, 1'b1);  // then 0
    check_all("r10");
    apply(1'b0, 1'b1, 1'b1, 1'b1);  // TEST 1: RF-off and input readings
    check_all("r10");
    expect_bit("r10", "sel_out reads the input", sel_out, 1'b0);
    expect_bit("r10", "det_en in the first TEST-high period", det_en, 1'b1);
    apply(1'b0, 1'b0, 1'b1, 1'b1);  // TEST 0
    check_all("r10");
    apply(1'b0, 1'b1, 1'b1, 1'b1);  // then 1: output readings, each code
    expect_bit("r10", "sel_out reads the output tap", sel_out, 1'b1);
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

    // A bench that checked nothing has failed.
    if (checks < 100) begin
      failures++;
      $display("FAIL only %0d checks ran", checks);
    end
    $display("needa_ctrl_tb: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // R10 power-up of unit 1: PD low from the start, stray TEST edges. sel_out is not checked
  // (its level is not defined), the combinational outputs are.
  initial begin : r10_powerup
    pd_u[1] = 1'b0; test_u[1] = 1'b0; g1_u[1] = 1'b1; g0_u[1] = 1'b0; hold_u[1] = 1'b1;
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
