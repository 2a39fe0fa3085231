* record for measure/step.py
* code counts units, ten a coarse step; impa leaves out MPr's 1/501 of the pass pin's current
let impa = i(vpass) * 500 / 501
let code = (v(code0) + 2 * v(code1) + 4 * v(code2) + 8 * v(code3) + 16 * v(code4)
+ + 10 * (v(code5) + 2 * v(code6) + 4 * v(code7) + 8 * v(code8))) / vecmax(v(vin))
let release = v(rel)
set wr_singlescale
set wr_vecnames
set numdgt = 12
