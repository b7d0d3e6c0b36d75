div_loop block bench: Iout1 = 2 In I1 / Id and Iout2 = In I2 / Id over the signal range
* Cell: cells/div_loop.spice alone (schematic or extracted); models, corner
* and {vdd} come from signoff. In = 13 nA into c12 (Q12's diode, Q14's base).
* Id is forced into d and a follower from d onto X (the divider's Q16, here a
* bench fixture) closes the loop; its tail is 2 In plus copies of both
* outputs, so it carries about In whatever the outputs are. I1 flows into q
* through a 64-unit diode array to S (bench fixture, m=64), which stands in
* for the splitter's Q4. I2 flows into bb (Q13b's diode). c15a and vc are
* held at 0.9 V.
* Sweep: I1 from 7 to 130 nA with I2 = (30 nA)^2 / I1, so both stay within
* 4 to 130 nA, at Id = 60, 110, 160, 210 and 260 nA.
* Prints, only when the sweep ran to its end:
*   law_err1_pct  largest |Iout1 / (2 In I1 / Id) - 1| in percent, Iout1 into c15a
*                 (Q14's 16 units over Q12's 8 give Q15a twice In I1 / Id)
*   law_err2_pct  largest |Iout2 / (In I2 / Id) - 1| in percent, Iout2 into vc
*                 (Q15b has half of Q13b's area)
*   law_err_pct   the larger of the two; Id is the current into d (the
*                 follower's base current excluded)
.include ../cells/div_loop.spice

* Sparse 1.3, whatever solver the configuration sets: under KLU this dc sweep
* met a singular matrix at Id = 210 nA (tt).
.option sparse

.param in=13n

* the leaf
xdut d c12 q bb c15a vc x s 0 div_loop

* In and the shift node
iin 0 c12 {in}
vs s 0 0.26

* I1 through an ammeter into q, Q4's stand-in, and I2 = Iq^2 / I1 into bb.
* The floor of 1 nA keeps I2 finite while the op starts from zero current;
* I1 never falls below 7 nA in the sweep.
ii1 0 n1 30n
vi1 n1 q 0
xq4 q q s 0 npn13G2 Nx=1 selft=0 m=64
bi2 0 bb i=900e-18/max(i(vi1), 1n)

* outputs
vc15a c15a 0 0.9
vvc vc 0 0.9

* Id in; the ammeter sits between the follower's base and d
iid 0 n2 60n
vid n2 d 0

* follower onto X (bench fixture)
vsup vdd 0 {vdd}
xq16 vdd n2 x 0 npn13G2 Nx=1 selft=0
itail x 0 {2*in}
fx1 x 0 vc15a -1
fx2 x 0 vvc -1

.control
save i(vi1) i(vid) i(vc15a) i(vvc)
dc ii1 7n 130n 1n iid 60n 260n 50n
* a failed let keeps the sentinel: no figure from a short sweep
let points = 0
let points = length(i(vi1))
if points < 620
  echo "error: dc sweep stopped after $&points points; no figure"
  quit 1
end
let i1 = i(vi1)
let i2 = 900e-18/i1
let id = i(vid)
let err1 = 100*abs(-i(vc15a)*id/(2*13n*i1) - 1)
let err2 = 100*abs(-i(vvc)*id/(13n*i2) - 1)
let worst1 = vecmax(err1)
let worst2 = vecmax(err2)
let law_err_pct = worst1
if worst2 > worst1
  let law_err_pct = worst2
end
echo "law_err1_pct = $&worst1"
echo "law_err2_pct = $&worst2"
echo "law_err_pct = $&law_err_pct"
.endc
.end
