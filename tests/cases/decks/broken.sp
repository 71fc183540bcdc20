broken: a deck that names a subcircuit nobody defines
v1 in 0 1
x1 in 0 missing_cell
.control
op
echo "never = 1"
.endc
.end
