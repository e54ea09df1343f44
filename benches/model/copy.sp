model copy: copy ratios at 100 nA, dark current and input-node leakage
* ------------------------------------------------------------------------------
* copy.sp  copy ratios and leakage for the model
* ------------------------------------------------------------------------------
.include $ROOT/benches/common/copy_harness.sp

* gmin as in copy_sweep, low enough for the dark-current point
.options gmin=1e-14

IPH      PDJ     VSS     100n
VSWS     SWS     0       0
VSUPPLY  VDDS    0       {vdd}
.csparam vdd={vdd}

.control
set num_threads=1
foreach current 100n 0
  alter IPH dc=$current

  * rise copy, SW = 0
  alter VSWS dc=0
  op
  let m_copy = i(viout)
  let m_diode = i(vpdsense)
  echo "measure rise_copy_$current = $&m_copy"
  echo "measure rise_diode_$current = $&m_diode"

  * fall copy, SW = 1
  alter VSWS dc=$&vdd
  op
  let m_copy = -i(viout)
  let m_diode = i(vpdsense)
  echo "measure fall_copy_$current = $&m_copy"
  echo "measure fall_diode_$current = $&m_diode"
end
rusage time
.endc
.end
