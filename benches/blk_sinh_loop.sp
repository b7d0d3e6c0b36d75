sinh_loop block bench: I+ I- = Ir^2 and the copies of I+ and I- over the signal range
* Cell: cells/sinh_loop.spice alone (schematic or extracted); models, corner
* and {vdd} come from signoff. Driven as in the sinh/cosh stage: 4 Ir = 120 nA
* into each loop diode (r4 for Q21, b23 for Q23), S4 held at 0.2 V and V'C
* (vcp) at S4 + Vin. Every collector is held at VDD - 0.5 V, where the PMOS
* diodes and the next stage's mirror input sit.
* Sweep: Vin from -75 to +75 mV; the figures take the points where I+ (into
* cp) and I- (into cm) both lie within 3 to 300 nA, past the 240 nA peak's
* 3.6 and 247 nA.
* Prints, only when the sweep ran to its end:
*   law_err_pct   largest |I+ I- / Ir^2 - 1| in percent, Ir = 30 nA
*   copy_err_pct  largest |copy / pair - 1| in percent of Q25/Q22 and Q26 against
*                 half of Q24 (128 units, 2 I+ into cp)
*   sinh_err_pct  the larger of the two
.include ../cells/sinh_loop.spice

* Sparse 1.3, whatever solver the configuration sets, as in the other leaf benches
.option sparse

.param ir=30n vcol={vdd-0.5}

* the leaf
xdut r4 b23 vcp s4 cm cp iin ioutn 0 sinh_loop

* loop diodes at 4 Ir
ir4 0 r4 {4*ir}
ib23 0 b23 {4*ir}

* emitter nodes: S4, and V'C swept about it
vs4 s4 0 0.2
vvcp vcp 0 0.2

* collectors, one ammeter each
vim cm 0 {vcol}
vip cp 0 {vcol}
vifb iin 0 {vcol}
vion ioutn 0 {vcol}

.control
save i(vim) i(vip) i(vifb) i(vion)
dc vvcp 0.125 0.275 0.0005
* a failed let keeps the sentinel: no figure from a short sweep
let points = 0
let points = length(i(vim))
if points < 301
  echo "error: dc sweep stopped after $&points points; no figure"
  quit 1
end

* Keep the points with both currents within 3 to 300 nA
let iminus = -i(vim)
let iplus = -i(vip) / 2
let inside = (iplus ge 3n) * (iplus le 300n) * (iminus ge 3n) * (iminus le 300n)
let used = 0
let used = mean(inside) * points
if used < 100
  echo "error: only $&used points with I+ and I- within 3 to 300 nA; no figure"
  quit 1
end

* Take the product law and each copy against its pair
let law = 100 * abs(iplus * iminus / (30n * 30n) - 1) * inside
let law_err_pct = vecmax(law)
let copies = 100 * abs(i(vion) / i(vim) - 1) * inside
let copy_err_pct = vecmax(copies)
let copies = 100 * abs(2 * i(vifb) / i(vip) - 1) * inside
let worst = vecmax(copies)
if worst gt copy_err_pct
  let copy_err_pct = worst
end
let sinh_err_pct = law_err_pct
if copy_err_pct gt law_err_pct
  let sinh_err_pct = copy_err_pct
end
echo "law_err_pct = $&law_err_pct"
echo "copy_err_pct = $&copy_err_pct"
echo "sinh_err_pct = $&sinh_err_pct"
.endc
.end
