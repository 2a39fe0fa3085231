.include $ROOT/bench/controller_logic.inc

* outputs to the drivers
aanalog [dfine15 dfine14 dfine13 dfine12 dfine11 dfine10 dfine9 dfine8 dfine7 dfine6 dfine5 dfine4 dfine3 dfine2 dfine1 dfine0
+ dcoarse7 dcoarse6 dcoarse5 dcoarse4 dcoarse3 dcoarse2 dcoarse1 dcoarse0 dthr_hi_sel
+ dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ [fine_on15 fine_on14 fine_on13 fine_on12 fine_on11 fine_on10 fine_on9 fine_on8 fine_on7 fine_on6 fine_on5 fine_on4 fine_on3 fine_on2 fine_on1 fine_on0
+ coarse_on7 coarse_on6 coarse_on5 coarse_on4 coarse_on3 coarse_on2 coarse_on1 coarse_on0 thr_hi_sel
+ code8 code7 code6 code5 code4 code3 code2 code1 code0]
+ to_analog
