switch array, code forced unit by unit

vin vin 0 {vdd}
varray vin varray 0
vout vout 0 0.6

* on-bits, stepped by alter so that no reset draws the mismatch again
vf0 fon0 0 0
vf1 fon1 0 0
vf2 fon2 0 0
vf3 fon3 0 0
vf4 fon4 0 0
vf5 fon5 0 0
vf6 fon6 0 0
vf7 fon7 0 0
vf8 fon8 0 0
vf9 fon9 0 0
vf10 fon10 0 0
vf11 fon11 0 0
vf12 fon12 0 0
vf13 fon13 0 0
vf14 fon14 0 0
vf15 fon15 0 0
vc0 con0 0 0
vc1 con1 0 0
vc2 con2 0 0
vc3 con3 0 0
vc4 con4 0 0
vc5 con5 0 0
vc6 con6 0 0
vc7 con7 0 0

* power stage with MPA and M1 off and the release input inactive
* The array's current is read at VARRAY alone, as MPA's and M1's off currents also reach VOUT.
vxref x_ref 0 {0.35 * vdd}
vfilter vref_f 0 0.6
xbias vin 0 nb pb ldo_bias
xpower vin vin varray 0 vout vin pg vin x vout x_ref vref_f shc shc nb vin fon0 fon1 fon2 fon3 fon4 fon5 fon6 fon7 fon8 fon9 fon10 fon11 fon12 fon13 fon14 fon15
+ con0 con1 con2 con3 con4 con5 con6 con7 p1 p1 wavdrop_power

.control
set num_threads=1

* code 0
op
let total = i(varray)
let high = v(vin)
set previous = "$&total"
set high = "$&high"
set minstep = 1
set finesum = 0
set finemin = 1
set finemax = 0
set coarsesum = 0
set coarsemin = 1
set coarsemax = 0

* current against code, in fine units, for the datasheet
set units = 0
echo "units current" > array_code.txt
echo "0 $&total" >> array_code.txt

* fine 1 to 16 at coarse 0
foreach bit vf0 vf1 vf2 vf3 vf4 vf5 vf6 vf7 vf8 vf9 vf10 vf11 vf12 vf13 vf14 vf15
  alter $bit dc = $high
  op
  let step = i(varray) - $previous
  let minstep = $minstep
  let minstep = minstep*(minstep le step) + step*(step lt minstep)
  let finesum = $finesum + step
  let finemin = $finemin
  let finemin = finemin*(finemin le step) + step*(step lt finemin)
  let finemax = $finemax
  let finemax = finemax*(finemax ge step) + step*(step gt finemax)
  let total = i(varray)
  let units = $units + 1
  set units = "$&units"
  echo "$units $&total" >> array_code.txt
  set previous = "$&total"
  set minstep = "$&minstep"
  set finesum = "$&finesum"
  set finemin = "$&finemin"
  set finemax = "$&finemax"
end

* coarse 1 to 8 at fine 16
foreach bit vc0 vc1 vc2 vc3 vc4 vc5 vc6 vc7
  alter $bit dc = $high
  op
  let step = i(varray) - $previous
  let minstep = $minstep
  let minstep = minstep*(minstep le step) + step*(step lt minstep)
  let coarsesum = $coarsesum + step
  let coarsemin = $coarsemin
  let coarsemin = coarsemin*(coarsemin le step) + step*(step lt coarsemin)
  let coarsemax = $coarsemax
  let coarsemax = coarsemax*(coarsemax ge step) + step*(step gt coarsemax)
  let total = i(varray)
  let units = $units + 10
  set units = "$&units"
  echo "$units $&total" >> array_code.txt
  set previous = "$&total"
  set minstep = "$&minstep"
  set coarsesum = "$&coarsesum"
  set coarsemin = "$&coarsemin"
  set coarsemax = "$&coarsemax"
end

* unit spread against each group mean
let finemean = $finesum/16
let coarsemean = $coarsesum/8
let deviation = ($finemax - finemean)/finemean
let deviation = deviation*(deviation ge (finemean - $finemin)/finemean) + (finemean - $finemin)/finemean*((finemean - $finemin)/finemean gt deviation)
let deviation = deviation*(deviation ge ($coarsemax - coarsemean)/coarsemean) + ($coarsemax - coarsemean)/coarsemean*(($coarsemax - coarsemean)/coarsemean gt deviation)
let deviation = deviation*(deviation ge (coarsemean - $coarsemin)/coarsemean) + (coarsemean - $coarsemin)/coarsemean*((coarsemean - $coarsemin)/coarsemean gt deviation)
let min_step_ua = $minstep*1e6
let unit_dev_pct = deviation*100
let fine_unit_ua = finemean*1e6
let coarse_over_fine = coarsemean/finemean
echo "min_step_ua = $&min_step_ua"
echo "unit_dev_pct = $&unit_dev_pct"
echo "fine_unit_ua = $&fine_unit_ua"
echo "coarse_over_fine = $&coarse_over_fine"

* full code into 0.8 V
alter vout dc = 0.8
op
let full_code_ma = i(varray)*1e3
echo "full_code_ma = $&full_code_ma"
.endc
.end
