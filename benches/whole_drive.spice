* ==============================================================================
* whole_drive.spice
* Controller output drivers for the whole rig, 500 Ohm
* ==============================================================================
* From the bridge's ideal levels (0 and the final vdd) to the pins, 500 Ohm as a small standard cell's.
rb5 b5s b5 500
rb4 b4s b4 500
rb3 b3s b3 500
rb2 b2s b2 500
rb1 b1s b1 500
rb0 b0s b0 500
rcal cals cal 500
rhalf halfs half 500
rcclk cclks cmp_clk 500
rhot hots hot 500
rth1x th1x th1 500
rth0x th0x th0 500
