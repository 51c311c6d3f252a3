* Drawn core: buffer, output stage, AI2
.include needa_buf.spice
.include needa_out.spice
.subckt needa_core in n3 en en_b en_g0 en_g0_b en_g1 en_g1_b ib_buf ib_out ib_ai it_ai vdd vss
Xbuf in n2 en en_b ib_buf vdd vss needa_buf
Xout n2 n3 pk en en_b en_g0 en_g0_b en_g1 en_g1_b ib_out vdd vss needa_out
* AI2 without the x-node wire estimate, which the extraction gives
Xai2 pk en en_b ib_ai it_ai vdd vss needa_ai_drawn
.ends needa_core
