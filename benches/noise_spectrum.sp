perlog noise_spectrum: output noise density at fc 1.6 kHz, 10 Hz to 100 kHz
.include cells/perlog.spice
.include cells/splitter.spice
.include cells/divider.spice
.include cells/sinhcosh.spice
.include benches/harness.spice
bsig 0 ns i = 0
.control
set fc_target = 1600
source benches/fc_search.ctl
if $fc_ok = 1
  alter vitset dc = $itune_set
  source benches/op_check.ctl
  if $op_ok = 1
    * .noise only under Sparse 1.3 (harness.spice)
    solver_sparse
    noise v(nout) iac dec 20 10 100k
    solver_klu

    * take the density plot, made just before the integrated one
    setplot previous

    * refuse an unpowered .noise (W4): its gain at 10 Hz must be the filter's 0 dB
    let ngdb = 20 * log10(onoise_spectrum[0] / inoise_spectrum[0])
    set noise_gain_db = "$&ngdb"
    let nlive = (ngdb gt -6) & (ngdb lt 6)
    if nlive = 1
      write noise_spectrum.raw onoise_spectrum
      let n1k = onoise_spectrum[40]
      let f1k = frequency[40]
      echo "onoise at $&f1k Hz: $&n1k A/sqrt(Hz)"
      let npa = n1k * 1e12
      echo "onoise_1k_pa = $&npa"
    else
      echo "noise_spectrum: the .noise's gain at 10 Hz is $noise_gain_db dB, not the filter's; no figure"
    end
  end
end
.endc
.end
