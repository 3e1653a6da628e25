LNA core bias tracking against the DAC code
.param vdd=1.2
.include ../ip/lna_core.spice

* Trim code bits, active low at the switch gates
.param code=0
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

* Supply, reference and enable
Vdd vdd 0 {vdd}
Iref 0 iref 20u
Rref iref 0 1meg
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vbn0 dac_bn0 0 {vdd*(1-bit0)}
Vbn1 dac_bn1 0 {vdd*(1-bit1)}
Vbn2 dac_bn2 0 {vdd*(1-bit2)}
Vbn3 dac_bn3 0 {vdd*(1-bit3)}
Vbn4 dac_bn4 0 {vdd*(1-bit4)}

* Gate bias resistor, and the coils as DC shorts with ammeters
Rg vb rfg 10k
Vrfs rfs 0 0
Vrfd rfd 0 {vdd}

* Output pair bias into its NMOS replica
Vvbn vbn vbn_load 0
Xload_vbn vbn_load vbn_load 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1

Xcore rfg rfs rfd vb vbn iref dac_bn0 dac_bn1 dac_bn2 dac_bn3 dac_bn4 pd pdb vdd 0 lna_core

.options method=gear reltol=1e-4

.control
set num_threads=1

* code 0
alterparam code = 0
reset
op
let drain = -i(vrfd)*1e3
let sourced = i(vvbn)*1e6
set drain0 = "$&drain"
echo "m1_code0_ma = $&drain"
echo "vbn_code0_ua = $&sourced"

* code 31
alterparam code = 31
reset
op
let drain = -i(vrfd)*1e3
let sourced = i(vvbn)*1e6
echo "m1_code31_ma = $&drain"
echo "vbn_code31_ua = $&sourced"

* M1's current from code 0 to 31 against the DAC's step count, K = 28 fixed units
let k_units = 28
let tracking = 100*(drain/$drain0/((k_units+31)/k_units) - 1)
echo "tracking_error_pct = $&tracking"
.endc

.end
