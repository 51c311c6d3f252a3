// Kit clock gate for the proof

// sky130_fd_sc_hd__dlclkp_2 as its Liberty statetable gives it: GATE is latched while CLK is low
module sky130_fd_sc_hd__dlclkp_2 (
    input  CLK,
    input  GATE,
    output GCLK
);
  reg m0;

  always @* if (!CLK) m0 = GATE;

  assign GCLK = CLK & m0;
endmodule
