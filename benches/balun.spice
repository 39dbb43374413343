* kaht_balun: the bench balun, written from its relations ("A Test Bench for Differential Circuits",
* K. Kundert, sections 2 and 3):
*   vd = vp - vn       vc = (vp + vn)/2
*   id = (ip - in)/2   ic = ip + in
* ip and in flow out of the circuit under test into the balun's p and n; id and ic flow out of the balun's d
* and c into what is connected there. So the power at d and c equals the power at p and n:
* vd id + vc ic = vp ip + vn in. (The paper's equation (6) prints ic = (ip + in)/2; its equations (7) and (8)
* and this balance give ic = ip + in.) d is taken against the bench's ground.
* Drive: a source (with its impedance) on d and on c sets vd and vc at p and n.
* Read: a load on d and c (or none but a high resistance) gives vd and vc of p and n.
.subckt kaht_balun d c p n
* the current of each side, read by a 0 V source
vbp p p1 0
vbn n n1 0
* vp = vc + vd/2, vn = vc - vd/2; both sides' currents return through c, so ic = ip + in
ebp p1 c d 0 0.5
ebn c n1 d 0 0.5
* id = (ip - in)/2, delivered out of d
fbp 0 d vbp 0.5
fbn 0 d vbn -0.5
.ends kaht_balun
