split_loop block bench: I1 I2 = Iq^2 over the signal range
* Cell: cells/split_loop.spice alone (schematic or extracted); models, corner
* and {vdd} come from signoff. Driven as in the splitter: Iq = 30 nA into p
* and into q, S held at 0.26 V, c2 held at 0.9 V (the I2 mirror's diode).
* I1 is forced into c4 and a follower from c4 onto X (the splitter's Q5,
* here a bench fixture) closes the loop. Its tail is 3 Iq plus a copy of
* I2, as in the splitter, so it carries about 2 Iq whatever I2 is.
* Sweep: I1 from Iq/8 to 8 Iq (3.75 to 240 nA).
* Prints, only when the sweep ran to its end:
*   law_err_pct   largest |I1 I2 / Iq^2 - 1| in percent, with I1 the current
*                 into c4 (the follower's base current excluded)
.include ../cells/split_loop.spice

* Sparse 1.3, whatever solver the configuration sets, as in the div_loop bench
.option sparse

.param iq=30n

* the leaf
xdut p q c2 c4 x s 0 split_loop

* quiescent currents and the shift node
iqp 0 p {iq}
iqq 0 q {iq}
vs s 0 0.26

* I2 out
vc2 c2 0 0.9

* I1 in; the ammeter sits between the follower's base and c4
ii1 0 n1 30n
vi1 n1 c4 0

* follower onto X (bench fixture)
vsup vdd 0 {vdd}
xq5 vdd n1 x 0 npn13G2 Nx=1 selft=0
itail x 0 {3*iq}
fx x 0 vc2 -1

.control
save i(vi1) i(vc2)
dc ii1 3.75n 240n 0.25n
* a failed let keeps the sentinel: no figure from a short sweep
let points = 0
let points = length(i(vi1))
if points < 945
  echo "error: dc sweep stopped after $&points points; no figure"
  quit 1
end
let i1 = i(vi1)
let i2 = -i(vc2)
let law = 100*abs(i1*i2/(30n*30n) - 1)
let law_err_pct = vecmax(law)
echo "law_err_pct = $&law_err_pct"
.endc
.end
