.include $ROOT/bench/clock.inc
.include $ROOT/bench/force_low.inc

* FREEZE and TEST_MODE low
rfreeze pins_source freeze 1k
vtest test_source 0 0
