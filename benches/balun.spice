* ==============================================================================
* balun.spice
* Bench balun, written from its relations
* ==============================================================================
* From "A Test Bench for Differential Circuits" (K. Kundert), sections 2 and 3:
*   vd = vp - vn       vc = (vp + vn)/2
*   id = (ip - in)/2   ic = ip + in
* The paper's equation (6) prints ic = (ip + in)/2; its equations (7) and (8) and the balance of power give
* ic = ip + in. ip and in flow out of the circuit into p and n; id and ic flow out of d and c.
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
