divider: a resistor divider that echoes its output
v1 in 0 {vdd}
r1 in out 1k
r2 out 0 3k
.control
op
let out_v = v(out)
echo "out_v = $&out_v"
.endc
.end
