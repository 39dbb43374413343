* ==============================================================================
* kaht_analog.spice
* Analog blocks of Kaht joined, with the logic buffers
* ==============================================================================
* Include this file after the leaf cells' files and keep it out of the cell list, because signoff must
* simulate each leaf's own netlist.

* ---- kaht_io -----------------------------------------------------------------------------------------------
* The controller's side: kit buffers (A VGND VNB VPB VPWR X) into the blocks, the comparator's out
.subckt kaht_io vdd vss cal half b5 b4 b3 b2 b1 b0 cmp_clk cmp th1 th0 hot trip cal_i half_i b5_i b4_i b3_i b2_i b1_i b0_i
+ cmp_clk_i q th1_i th0_i hys_i trip_a
xbcal cal vss vss vdd vdd cal_i sky130_fd_sc_hd__buf_1
xbhalf half vss vss vdd vdd half_i sky130_fd_sc_hd__buf_1
xbb5 b5 vss vss vdd vdd b5_i sky130_fd_sc_hd__buf_1
xbb4 b4 vss vss vdd vdd b4_i sky130_fd_sc_hd__buf_1
xbb3 b3 vss vss vdd vdd b3_i sky130_fd_sc_hd__buf_1
xbb2 b2 vss vss vdd vdd b2_i sky130_fd_sc_hd__buf_1
xbb1 b1 vss vss vdd vdd b1_i sky130_fd_sc_hd__buf_1
xbb0 b0 vss vss vdd vdd b0_i sky130_fd_sc_hd__buf_1
xbclk cmp_clk vss vss vdd vdd cmp_clk_i sky130_fd_sc_hd__buf_2
xbq q vss vss vdd vdd cmp sky130_fd_sc_hd__buf_1
xbth1 th1 vss vss vdd vdd th1_i sky130_fd_sc_hd__buf_1
xbth0 th0 vss vss vdd vdd th0_i sky130_fd_sc_hd__buf_1
xbhot hot vss vss vdd vdd hys_i sky130_fd_sc_hd__buf_1
xbtrip trip_a vss vss vdd vdd trip sky130_fd_sc_hd__buf_1

* estimated wire loads, 200 um of met2
cwcal cal_i vss 8f
cwhalf half_i vss 8f
cwclk cmp_clk_i vss 8f
cwq q vss 8f
cwhys hys_i vss 8f
cwtrip trip_a vss 8f
.ends kaht_io

* ---- kaht_chain --------------------------------------------------------------------------------------------
.subckt kaht_chain vdd vss en e1 e8 idac ith vbp vbpc vbn vbnc cal half b5 b4 b3 b2 b1 b0 cmp_clk cmp th1 th0 hot
+ trip outp outn

* analog blocks
xinsw vdd vss cal_i e1 e8 sp sn kaht_insw
xrfb sp sn vip vin outp outn vss kaht_rfb
xamp vdd vss vip vin outp outn fp fn vbp vbpc vbn vbnc vocm kaht_amp
xdac vdd vss idac fp fn b5_i b4_i b3_i b2_i b1_i b0_i half_i vbp vbpc vbn vbnc kaht_dac
xcmp vdd vss outp outn cmp_clk_i q vbn vbnc kaht_cmp
xtsd vdd vss en outp outn vocm ith th1_i th0_i hys_i trip_a vbp vbpc vbn vbnc kaht_tsd

* controller's side
xio vdd vss cal half b5 b4 b3 b2 b1 b0 cmp_clk cmp th1 th0 hot trip cal_i half_i b5_i b4_i b3_i b2_i b1_i b0_i
+ cmp_clk_i q th1_i th0_i hys_i trip_a kaht_io
.ends kaht_chain

* ---- kaht_analog -------------------------------------------------------------------------------------------
.subckt kaht_analog vdd vss iref en cal half b5 b4 b3 b2 b1 b0 cmp_clk cmp th1 th0 hot trip outp outn
xben en vss vss vdd vdd en_i sky130_fd_sc_hd__buf_1
cwen en_i vss 8f
xbias vdd vss en_i iref e1 e8 vbp vbpc vbn vbnc idac ith kaht_bias
xpnp e1 e8 vss kaht_pnp
xchain vdd vss en_i e1 e8 idac ith vbp vbpc vbn vbnc cal half b5 b4 b3 b2 b1 b0 cmp_clk cmp th1 th0 hot trip outp
+ outn kaht_chain
.ends kaht_analog
