* The sensor's output load and read-out, for the benches that run the whole chain: the chip's ADC samples
* outp and outn on 2 pF a side, and the bench balun (benches/balun.spice) reads vd = outp - outn on dout and
* vc = (outp + outn)/2 on cout (1e10 Ohm on d and c: no load). The deck includes balun.spice.
cadcp outp 0 2p
cadcn outn 0 2p
xbo dout cout outp outn kaht_balun
rdout dout 0 1e10
rcout cout 0 1e10
