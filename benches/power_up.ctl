*ng_script
* power_up: set the supply, the load's supply and EN to ramp from 0 V in
* 10 us, or back to flat at the supply.
* The harness's sources are flat so that ngspice's transient op (optran),
* which takes a PWL source at its time-zero value, ramps them to the supply;
* a PWL starting at 0 V made that op an all-zero solution (V4).
* In: shell variable pu_ramp (1: ramp, 0: flat), and pu_hold where a block
* bench holds C's node with vhold: held at 0.8 V with the supply at 0 V, the
* transient's first op failed at slow_cold and fell back to the 5 ms optran.
.control
let pu_v = @vdd[dc]
set pu_vs = "$&pu_v"
if $pu_ramp = 1
  alter @vdd[pwl] = [ 0 0 10e-6 $pu_vs ]
  alter @vddl[pwl] = [ 0 0 10e-6 $pu_vs ]
  alter @ven[pwl] = [ 0 0 10e-6 $pu_vs ]
else
  alter @vdd[pwl] = [ 0 $pu_vs 1 $pu_vs ]
  alter @vddl[pwl] = [ 0 $pu_vs 1 $pu_vs ]
  alter @ven[pwl] = [ 0 $pu_vs 1 $pu_vs ]
end

* ramp a block bench's held node with the supply, from 0 V to pu_hold (V)
if $?pu_hold
  if $pu_ramp = 1
    alter @vhold[pwl] = [ 0 0 10e-6 $pu_hold ]
  else
    alter @vhold[pwl] = [ 0 $pu_hold 1 $pu_hold ]
  end
end
.endc
