divider test deck for the plain-model wrapper
r1 vdd mid 1k
r2 mid 0 3k
vsupply vdd 0 {vdd}
.control
op
let ratio = v(mid)/v(vdd)
echo "ratio = $&ratio"
.endc
.end
