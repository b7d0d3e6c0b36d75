perlog loops: phase margin of each local loop (rows loop_splitter, loop_divider, loop_buffer)
* Each loop's return ratio by double injection (loop_gain.ctl) at its 10 kohm
* probe resistor: the splitter's nullor (input node to Q5's base), the
* divider's nullor (Q14's collector to Q16's base) and the buffer (Q19's
* collector to Q20's base), in the whole circuit with the 2 pF source and the
* output loads, at ITUNE 0 and 100 nA (R8), each on an op checked against a
* settled transient (R7). Prints the worse margin of each loop.
* R is read at this corner and temperature from an equal rppd carrying 1 uA.
.include cells/perlog.spice
.include cells/splitter.spice
.include cells/divider.spice
.include cells/sinhcosh.spice
.include benches/harness.spice
bsig 0 ns i = 0
ilgp1 iin xdut.xsplit.b5 dc 0 ac 0
ilgz1 0 xdut.xsplit.b5 dc 0 ac 0
ilgp2 xdut.id xdut.xdiv.b16 dc 0 ac 0
ilgz2 0 xdut.xdiv.b16 dc 0 ac 0
ilgp3 xdut.xint.n1 xdut.xint.b20 dc 0 ac 0
ilgz3 0 xdut.xint.b20 dc 0 ac 0
xrref nref 0 0 rppd w=0.5u l=19u b=0
iref 0 nref dc 1u
.control
* the harness's .ac input stays silent here: only the probe sources excite
alter iac acmag = 0
set op_gain = 1
set op_iac = 0
set pm_1 = 1000
set pm_2 = 1000
set pm_3 = 1000
set n_ok = 0
foreach it 0 100e-9
  alter vitset dc = $it
  source benches/op_check.ctl

  * retry a failed op up to twice, after a reset, 0.1 nA further inside the
  * range each time: at slow_cold ngspice's op at 100 nA and at 99.8 nA fell
  * to its transient op, on which the .ac reads wrong, where 99.9 nA converged
  set n_try = 0
  while $op_ok = 0
    if $n_try = 2
      break
    end
    let nt = $n_try + 1
    set n_try = "$&nt"
    let it_in = $it + (50e-9 - $it) * 2e-3 * $n_try
    set it_try = "$&it_in"
    echo "loops: the op at ITUNE $it A failed its check; retried at $it_try A after a reset"
    reset
    alter iac acmag = 0
    alter vitset dc = $it_try
    source benches/op_check.ctl
  end
  if $op_ok = 1
    let rv = v(nref) / 1e-6
    set lg_r = "$&rv"
    set la = ( iin xdut.id xdut.xint.n1 )
    set lb = ( xdut.xsplit.b5 xdut.xdiv.b16 xdut.xint.b20 )
    foreach k 1 2 3
      set lg_p = ilgp$k
      set lg_z = ilgz$k
      set lg_a = $la[$k]
      set lg_b = $lb[$k]
      source benches/loop_gain.ctl
      if $lg_ok = 1
        let cur = $lg_pm
        let kk = $k
        if kk = 1
          let best = $pm_1
        end
        if kk = 2
          let best = $pm_2
        end
        if kk = 3
          let best = $pm_3
        end
        if cur < best
          set pm_$k = $lg_pm
        end
        let nn = $n_ok + 1
        set n_ok = "$&nn"
      end
    end
  end
end
if $n_ok = 6
  echo "pm_split_deg = $pm_1"
  echo "pm_div_deg = $pm_2"
  echo "pm_buf_deg = $pm_3"
else
  echo "loops: $n_ok of 6 margins measured; no figure"
end
.endc
.end
