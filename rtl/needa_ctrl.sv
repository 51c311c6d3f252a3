// NEEDA mode logic
`timescale 1ns / 1ps

module needa_ctrl #(
    parameter int N_az    = 8,  // auto-zero, clocks: 8 keeps ALC to the held code under 1.5 us at any phase
    parameter int N_first = 3,  // output tap at code 2 before the floor strobe's clock
    parameter int N_step  = 5   // G0 trial before the G0 strobe's clock
) (
    input  logic pd,        // power-down, active high; clears everything
    input  logic test,      // test mode; its falling edge advances the mux select
    input  logic g1,        // gain code, MSB (G1 group, 2 units)
    input  logic g0,        // gain code, LSB (G0 group, 1 unit)
    input  logic hold,      // output ramp above its release level (needa_bias)
    input  logic alc,       // level mode; its rising edge starts a search
    input  logic clk,       // the radio's 16 MHz clock
    input  logic dec,       // comparator: the read-out's rise exceeds LVL (or the floor)
    output logic en,        // bias and core enable
    output logic en_b,
    output logic en_g0,     // G0 gain group enable
    output logic en_g0_b,
    output logic en_g1,     // G1 gain group enable
    output logic en_g1_b,
    output logic det_en,    // detector and mux enable
    output logic det_en_b,
    output logic sel_a,     // mux path a (RF_IN tap) closed
    output logic sel_out,   // mux path b (output tap) closed
    output logic run_b,     // direction of the output ramp: low ramps up (needa_bias)
    output logic cmp_en,    // comparator enable
    output logic cmp_en_b,
    output logic az,        // comparator auto-zero
    output logic flr,       // comparator against its floor instead of LVL
    output logic strobe     // comparator clock; its rising edge starts a decision
);

  // Phase counter values: idle, auto-zero, first look, floor strobe, gap, G1 strobe,
  // G0 trial, G0 strobe, done
  localparam int Search  = N_az + N_first + N_step + 4;
  localparam int Bits    = $clog2(Search + 2);
  localparam int DoneAt  = 2 ** Bits - 1;
  localparam int AzAt    = DoneAt - Search;
  localparam int FirstAt = AzAt + N_az;
  localparam int FloorAt = FirstAt + N_first;
  localparam int G1At    = FloorAt + 2;
  localparam int G0At    = G1At + 1 + N_step;

  logic sel_q;
  logic level_ok, clear_b, armed, gate, gclk;
  logic alc_s1, alc_s2;
  logic [Bits-1:0] phase, next;
  logic [1:0] code, code_next;
  logic run, look, done, strobe_phase, level, code1, code0;

  // Every flop is the kit's dfrtp_2, instanced as the latch and the clock gate are, so that
  // its clear acts at the level of RESET_B in simulation as on silicon (an always_ff clear
  // acts on an edge only, and PD high or ALC low from power-up is no edge).

  // Mux-select toggle of the test mode: falling edge of TEST, cleared while PD is high
  sky130_fd_sc_hd__dfrtp_2 sel_ff (
      .CLK(~test), .D(~sel_q), .RESET_B(~pd), .Q(sel_q)
  );

  // Level mode allowed: ALC high, PD and TEST low; anything else clears the search at once
  assign level_ok = alc & ~pd & ~test;
  assign clear_b  = ~(pd | test);

  // Arm while ALC is low with PD and TEST low, so that a PD or TEST release with ALC high
  // starts no search. D follows the clear, so no input edge races the latch.
  sky130_fd_sc_hd__dlrtn_2 arm_latch (
      .D(clear_b), .GATE_N(alc), .RESET_B(clear_b), .Q(armed)
  );

  // Gate CLK at the pin: no edge unless armed with ALC high, and none once the code holds
  assign gate = alc & armed & ~done;
  sky130_fd_sc_hd__dlclkp_2 clock_gate (
      .CLK(clk), .GATE(gate), .GCLK(gclk)
  );

  // Synchronise ALC (the clear is released asynchronously; the first flop resolves it)
  sky130_fd_sc_hd__dfrtp_2 sync1_ff (
      .CLK(gclk), .D(alc), .RESET_B(level_ok), .Q(alc_s1)
  );
  sky130_fd_sc_hd__dfrtp_2 sync2_ff (
      .CLK(gclk), .D(alc_s1), .RESET_B(level_ok), .Q(alc_s2)
  );

  // Count the phases; no carrier (the rise at code 2 under the floor) ends the search. The
  // clock gate stops the count once it is done.
  always_comb begin
    next = phase + 1'b1;
    if (phase == 0) next = alc_s2 ? Bits'(AzAt) : '0;
    if (phase == Bits'(FloorAt) && !dec) next = Bits'(DoneAt);
  end

  for (genvar i = 0; i < Bits; i++) begin : phase_ff
    sky130_fd_sc_hd__dfrtp_2 ff (
        .CLK(gclk), .D(next[i]), .RESET_B(level_ok), .Q(phase[i])
    );
  end

  // Found code: 2 from the start, G1 kept if the rise is at most LVL, then G0 likewise
  always_comb begin
    code_next = code;
    if (phase == 0 && alc_s2) code_next = 2'b10;
    else if (phase == Bits'(FloorAt) && !dec) code_next = 2'b00;
    else if (phase == Bits'(G1At)) code_next = {~dec, 1'b1};
    else if (phase == Bits'(G0At)) code_next[0] = ~dec;
  end

  for (genvar i = 0; i < 2; i++) begin : code_ff
    sky130_fd_sc_hd__dfrtp_2 ff (
        .CLK(gclk), .D(code_next[i]), .RESET_B(level_ok), .Q(code[i])
    );
  end

  // Decode the phases
  assign run  = phase >= Bits'(AzAt) && phase < Bits'(DoneAt);
  assign done = phase >= Bits'(DoneAt);
  assign look = phase >= Bits'(FirstAt) && run;
  assign strobe_phase = phase == Bits'(FloorAt) || phase == Bits'(G1At) || phase == Bits'(G0At);

  // Strobe in the second half of a strobe phase's clock, so dec is taken at the next rising
  // edge. The phase changes only while the gated clock is high, which holds the NOR low.
  // A _4 NOR: the _2's series PMOS took 10 ns to reach 90% of the supply on 0.5 pF
  sky130_fd_sc_hd__nor2_4 strobe_gate (
      .A(gclk), .B(~strobe_phase), .Y(strobe)
  );

  // Gain code: the search's with ALC high outside test mode, else G1:G0; the groups follow hold
  assign level = alc & ~test;
  assign code1 = level ? code[1] : g1;
  assign code0 = level ? code[0] : g0;

  assign en       = ~pd | hold;
  assign en_b     = ~(~pd | hold);
  assign en_g0    = code0 & hold;
  assign en_g0_b  = ~(code0 & hold);
  assign en_g1    = code1 & hold;
  assign en_g1_b  = ~(code1 & hold);
  assign det_en   = ~pd & (test | run);
  assign det_en_b = ~(~pd & (test | run));
  assign sel_a    = ~run & ~sel_q;
  assign sel_out  = look | (~run & sel_q);
  assign run_b    = pd;
  assign cmp_en   = run;
  assign cmp_en_b = ~run;
  assign az       = phase >= Bits'(AzAt) && phase < Bits'(FirstAt);
  assign flr      = phase >= Bits'(FirstAt) && phase <= Bits'(FloorAt);

endmodule
