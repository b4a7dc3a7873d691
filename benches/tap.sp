TAP static supply current
XTAP VDD VSS TAP
VSUPPLY VDD 0 {vdd}
VGROUND VSS 0 0
.control
op
let supply_pa = abs(i(VSUPPLY)) * 1e12
echo "supply_pa = $&supply_pa"
.endc
.end
