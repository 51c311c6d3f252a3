// needa_ctrl: mode logic of NEEDA (architecture: "Modes and the tester procedure").
//
//   PD  TEST  state
//   1   x     power-down: every enable low once the output ramp is down (hold low),
//             sel_out cleared at once (the logic's reset)
//   0   0     amplify; G1:G0 picks the gain code
//   0   1     amplify and detect; the mux reads RF_IN in the first TEST-high period
//             after PD fell (sel_out = 0), the output tap in the second (sel_out = 1)
//
// sel_out toggles on each falling edge of TEST and is cleared asynchronously while PD is
// high; TEST is its only clock. Every enable comes with its complement, since the analog
// blocks switch transmission gates and clamps from both.
//
// needa_bias ramps the output stage's current up after PD falls and down after PD rises
// (run_b gives the direction); hold is high while that ramp is above its release level.
// The bias, input stage and buffer (en) stay on until the ramp is down, and the gain groups
// (en_g0, en_g1) follow hold, so that no enable switches while the output stage conducts.
`timescale 1ns / 1ps

module needa_ctrl (
    input  logic pd,        // power-down, active high; also the asynchronous reset
    input  logic test,      // test mode; its falling edge advances the mux select
    input  logic g1,        // gain code, MSB (G1 group, 2 units)
    input  logic g0,        // gain code, LSB (G0 group, 1 unit)
    input  logic hold,      // output ramp above its release level (needa_bias)
    output logic en,        // bias and core enable
    output logic en_b,
    output logic en_g0,     // G0 gain group enable
    output logic en_g0_b,
    output logic en_g1,     // G1 gain group enable
    output logic en_g1_b,
    output logic det_en,    // detector and mux enable
    output logic det_en_b,
    output logic sel_out,   // mux select: 0 reads RF_IN, 1 reads the output tap
    output logic sel_out_b,
    output logic run_b      // direction of the output ramp: low ramps up (needa_bias)
);

  logic sel_q;

  // Toggle flop clocked by the falling edge of TEST, cleared while PD is high.
  always_ff @(negedge test or posedge pd) begin
    if (pd) sel_q <= 1'b0;
    else    sel_q <= ~sel_q;
  end

  assign en        = ~pd | hold;
  assign en_b      = ~(~pd | hold);
  assign en_g0     = g0 & hold;
  assign en_g0_b   = ~(g0 & hold);
  assign en_g1     = g1 & hold;
  assign en_g1_b   = ~(g1 & hold);
  assign det_en    = test & ~pd;
  assign det_en_b  = ~(test & ~pd);
  assign sel_out   = sel_q;
  assign sel_out_b = ~sel_q;
  assign run_b     = pd;

endmodule
