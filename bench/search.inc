* code search at 20 mA
* Steps units as the controller does (fine 0 to 16, then a carry to coarse plus one and fine 7) and keeps the
* smallest count at which the sensor reads MPA below I_hi, found by bisection over 0 to 96 units (-1 stands for a count known to read above).
* Loop state lives in shell variables, because each op starts a new plot and drops the vectors of the last.
set units_low = -1
set units_high = 96
let gap = 96
while gap gt 1
  let units = floor(($units_low + $units_high) / 2)
  let coarse_count = (units gt 16) * ceil((units - 16) / 10)
  let fine_count = units - 10 * coarse_count
  set units_text = "$&units"
  set coarse_text = "$&coarse_count"
  set fine_text = "$&fine_count"
  alterparam coarse = $coarse_text
  alterparam fine = $fine_text
  reset
  op
  if v(xcore.s) gt v(xcore.xdiv.thr_hi)
    set units_low = $units_text
  else
    set units_high = $units_text
  end
  let gap = $units_high - $units_low
end

* settled state
let coarse_count = ($units_high gt 16) * ceil(($units_high - 16) / 10)
let fine_count = $units_high - 10 * coarse_count
set coarse_text = "$&coarse_count"
set fine_text = "$&fine_count"
alterparam coarse = $coarse_text
alterparam fine = $fine_text
reset
op
