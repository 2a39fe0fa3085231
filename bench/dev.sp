bias check
.include $ROOT/bench/harness_try.inc
xb vin 0 nb pb ldo_bias
.control
op
echo "nb_v = $&v(nb)"
.endc
.end
