* ==============================================================================
* pins.spice
* Controller outputs held on pins
* ==============================================================================
* each pin through 500 Ohm, as a small standard cell's output; the comparator clock held low
* the thermal-shutdown setting th (0 to 3) and the held hot flag
.param code=32 calon=0 halfon=0 th=0 hoton=0
vpb5 pb5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vpb4 pb4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vpb3 pb3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vpb2 pb2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vpb1 pb1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vpb0 pb0 0 {vdd * (code - 2 * floor(code / 2))}
vpcal pcal 0 {vdd * calon}
vphalf phalf 0 {vdd * halfon}
vpen pen 0 {vdd}
vpth1 pth1 0 {vdd * floor(th / 2)}
vpth0 pth0 0 {vdd * (th - 2 * floor(th / 2))}
vphot phot 0 {vdd * hoton}
rpb5 pb5 b5 500
rpb4 pb4 b4 500
rpb3 pb3 b3 500
rpb2 pb2 b2 500
rpb1 pb1 b1 500
rpb0 pb0 b0 500
rpcal pcal cal 500
rphalf phalf half 500
rpen pen en 500
rpth1 pth1 th1 500
rpth0 pth0 th0 500
rphot phot hot 500
rpclk cmp_clk 0 500
