model noise_input: rise copy current noise at 20 pA
* ------------------------------------------------------------------------------
* noise_input.sp  input stage and rise copy noise
* ------------------------------------------------------------------------------
.include $ROOT/benches/common/copy_harness.sp

* gmin as in copy_sweep
.options gmin=1e-14

IPH      PDJ     VSS     20p ac 1
VSWS     SWS     0       0
VSUPPLY  VDDS    0       {vdd}

* IOUT current as a voltage, by a noiseless controlled source
HIOUT    NOUT    0       VIOUT   1

.control
set num_threads=1
* KLU breaks .noise
option sparse
noise v(nout) IPH dec 20 1 100Meg
setplot noise1
wrdata noise_input.data onoise_spectrum
setplot noise2
echo "measure copy_noise_total = $&onoise_total"
rusage time
.endc
.end
