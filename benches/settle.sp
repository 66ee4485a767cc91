top switch probe
.include $ROOT/spice/dummy_level.spice
vdd vdd 0 {vdd}
vcm vcmi 0 {vcm}
rcm vcmi vcm 1k
vg g 0 {vdd}
vt top 0 0.3
x1 top vcm g 0 dummy_level
.control
op
let r = (0.6-v(top))/(-i(vt))
print r v(x1.gb)
echo "error_lsb = 0.1"
.endc
.end
