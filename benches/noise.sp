perlog noise: dynamic range at fc 1.6 kHz (rows dynamic_range, dynamic_range_stretch)
* .noise of v(nout) (the output current through the noiseless CCVS, R6) from
* the ac 1 input iac, 100 Hz to 8 kHz in 800 linear steps (a decade sweep
* would end at 7.94 kHz, short of the band), on an op checked against a settled
* transient (R7); onoise_total is the integrated output noise in A rms (1 V/A).
* Signal: 1 kHz, 120 nA peak through the same source network, output rms over
* five whole periods after settling (the signal starts at 2 ms, after the
* op check's zero-input transient), mean removed. dr_db = 20 log10(signal/noise).
* The .noise keeps every noise source's integrated output (its points-per-summary
* argument) and writes them to noise_src.raw, from which the post prints the
* ten largest devices (perlog.measure contributors).
.include cells/perlog.spice
.include cells/splitter.spice
.include cells/divider.spice
.include cells/sinhcosh.spice
.include benches/harness.spice
bsig 0 ns i = (time>2m)*120n*sin(2*pi*1000*(time-2m))
.control
set fc_target = 1600
source benches/fc_search.ctl
if $fc_ok = 1
  alter vitset dc = $itune_set
  source benches/op_check.ctl
  if $op_ok = 1
    * .noise only under Sparse 1.3 (harness.spice)
    solver_sparse
    noise v(nout) iac lin 800 100 8k 1
    solver_klu
    write noise_src.raw
    let nt = onoise_total
    set nrms = "$&nt"
    * the .noise solves its own op. Where op_check's op needed the
    * transient op, that op left the supply ramp engaged (W4), and the
    * .noise ran on the circuit unpowered (make dr_seeds, seed 6: nodes
    * near 1e-60 V, and 117.8 dB). Its gain at 100 Hz, output noise over
    * input noise, must be the filter's 0 dB within 6 dB, or no figure
    * (the spectra are in the plot before the totals)
    setplot previous
    let ngdb = 20 * log10(onoise_spectrum[0] / inoise_spectrum[0])
    set noise_gain_db = "$&ngdb"
    let nlive = (ngdb gt -6) & (ngdb lt 6)
    if nlive = 1
      echo "integrated output noise, 100 Hz to 8 kHz: $nrms A rms (schematic)"
      tran 1u 9m 0 4u
      meas tran savg avg v(nout) from=4m to=9m
      meas tran srms rms v(nout) from=4m to=9m
      let sac = sqrt(srms^2 - savg^2)
      echo "output signal: $&sac A rms"
      let dr = 20 * log10(sac / $nrms)
      echo "dr_db = $&dr"
    else
      echo "noise: the .noise's gain at 100 Hz is $noise_gain_db dB, not the filter's; no figure"
    end
  end
end
.endc
.end
