timestep: a source that has no solution after 1 ns, so the transient stops
ba a 0 v = time > 1n ? (v(b) > 0.5 ? 0 : 1) : 0
rb b a 1k
cb b 0 1p
.control
set num_threads=1
tran 0.1n 5n
meas tran va avg v(a) from=0 to=4n
echo "va = $&va"
.endc
.end
