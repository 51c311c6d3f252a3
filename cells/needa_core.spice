* needa_core -- the drawn core: interstage buffer, output stage and its active inductor AI2
* n1 -> needa_buf -> n2 -> needa_out -> n3; AI2 on pk, the far side of the output stage's C_C (R8).
* Cout (to the RF_OUT pin) is in the top, not here. Drawn: no estimated wire loads here or in the children;
* AI2 is needa_ai_drawn (cells/needa_ai.spice), needa_ai without its x-node estimate.
* Ports: in n3 en en_b en_g0 en_g0_b en_g1 en_g1_b ib_buf ib_out ib_ai it_ai vdd vss
.include needa_buf.spice
.include needa_out.spice
.subckt needa_core in n3 en en_b en_g0 en_g0_b en_g1 en_g1_b ib_buf ib_out ib_ai it_ai vdd vss
Xbuf in n2 en en_b ib_buf vdd vss needa_buf
Xout n2 n3 pk en en_b en_g0 en_g0_b en_g1 en_g1_b ib_out vdd vss needa_out
Xai2 pk en en_b ib_ai it_ai vdd vss needa_ai_drawn
.ends needa_core
