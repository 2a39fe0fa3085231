* code search at 20 mA
* Keeps the smallest count at which the sensor reads MPA below I_hi, as the controller settles (fine 0 to 16, then
* a carry to coarse plus one and fine 7). One coarse unit first gives the unit current, and the scan then starts
* one unit below the count that leaves MPA at 2.4 mA, where the sensor's threshold mostly falls, so that two
* operating points mostly settle it. A bisection over 0 to 96 units visited counts that
* carry far more than the load, and at slow_cold, 1.32 V their operating points failed to converge for 30 minutes.
* Loop state lives in shell variables, because each op starts a new plot and drops the vectors of the last.

* unit current from one coarse unit, at the array's own pin
* The deck's load, read from the node search_load, and not MPA's current at code 0 sets the start: with the code
* at 0 and 20 mA MPA may not carry the load, and VOUT then falls out of regulation and takes the load down with it.
alterparam coarse = 1
alterparam fine = 0
reset
op
let unit = i(varray) / 10
let first = floor((v(search_load) - 2.4m) / unit)
let first = first * (first gt 0)
let first = first * (first lt 90) + 90 * (first ge 90)
set unit_text = "$&unit"
set first_text = "$&first"

* the unit again, at the count that estimate gives
* With VOUT out of regulation at one coarse unit, each unit sees more drain voltage and carries more than at
* 0.80 V, so the first estimate falls short by up to a third, and the scan would need many more steps.
let first = $first_text
if first gt 0
  let coarse_count = (first gt 16) * ceil((first - 16) / 10)
  let fine_count = first - 10 * coarse_count
  set coarse_text = "$&coarse_count"
  set fine_text = "$&fine_count"
  alterparam coarse = $coarse_text
  alterparam fine = $fine_text
  reset
  op
  let unit = i(varray) / $first_text
  set unit_text = "$&unit"
end
let start = floor((v(search_load) - 2.4m) / $unit_text) - 1
let start = start * (start gt 0)
let start = start * (start lt 90) + 90 * (start ge 90)
set units_text = "$&start"

* scan upwards, or downwards while the first count already reads below I_hi
set direction = 0
set units_high = -1
set step_count = 0
let steps = 0
while steps lt 40
  let units = $units_text
  let coarse_count = (units gt 16) * ceil((units - 16) / 10)
  let fine_count = units - 10 * coarse_count
  set coarse_text = "$&coarse_count"
  set fine_text = "$&fine_count"
  alterparam coarse = $coarse_text
  alterparam fine = $fine_text
  reset
  op
  let units = $units_text
  let above = v(xcore.s) gt v(xcore.xdiv.thr_hi)
  let found = 0
  if above
    if $direction lt 0
      let found = 1
    else
      set direction = 1
      let units = $units_text + 1
    end
  else
    set units_high = $units_text
    if $direction gt 0
      let found = 1
    else
      set direction = -1
      let units = $units_text - 1
    end
  end
  let found = found + (units lt 0) + (units gt 96)
  let steps = $step_count + 1 + 40 * (found gt 0)
  set step_count = "$&steps"
  set units_text = "$&units"
end

* settled state
let units = $units_high
let units = units * (units ge 0) + 96 * (units lt 0)
set units_high = "$&units"
let coarse_count = (units gt 16) * ceil((units - 16) / 10)
let fine_count = units - 10 * coarse_count
set coarse_text = "$&coarse_count"
set fine_text = "$&fine_count"
alterparam coarse = $coarse_text
alterparam fine = $fine_text
reset
op
