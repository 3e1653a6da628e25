* LNA bias DAC output currents

.param vdd=1.2

.include ../ip/lna_ctrl.spice
.include ../ip/lna_dac.spice

* supply and enable
* en falls over 100 ns and abstol is tight (options below). Both were set when the
* DAC's vbp sink stalled the transient at ff_hot, and they are kept because the
* bench reads only settled currents.
vsup vdd 0 {vdd}
ven en_drive 0 pwl(0 {vdd} 60u {vdd} 60.1u 0)
ren en_drive en 1k

* trim code 0, then 16 from 20 us, then 31 from 40 us, en low from 60 us
vtrim0 trim0_drive 0 pwl(0 0 40u 0 40.01u {vdd})
vtrim1 trim1_drive 0 pwl(0 0 40u 0 40.01u {vdd})
vtrim2 trim2_drive 0 pwl(0 0 40u 0 40.01u {vdd})
vtrim3 trim3_drive 0 pwl(0 0 40u 0 40.01u {vdd})
vtrim4 trim4_drive 0 pwl(0 0 20u 0 20.01u {vdd})
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k
rtrim4 trim4_drive trim4 1k

* reference current into the pin
iref 0 iref 20u
rref iref 0 1meg

* blocks
xctrl en trim0 trim1 trim2 trim3 trim4 dac_bn0 dac_bn1 dac_bn2 dac_bn3 dac_bn4 pd pdb vdd 0 lna_ctrl
xdac iref irep vbn dac_bn0 dac_bn1 dac_bn2 dac_bn3 dac_bn4 pd pdb vdd 0 lna_dac

* replica diode loads with ammeters, the input replica's two fingers and the output pair's NMOS replica
virep irep irep_load 0
xload_irep irep_load irep_load 0 0 sg13_lv_nmos w=12u l=0.13u ng=2 rfmode=1
vvbn vbn vbn_load 0
xload_vbn vbn_load vbn_load 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1

.options method=gear reltol=1e-4 abstol=1e-10

.control
tran 10n 80u

* average the last 5 us of each step
meas tran m_irep0 avg i(virep) from=15u to=20u
meas tran m_vbn0 avg i(vvbn) from=15u to=20u
meas tran m_irep16 avg i(virep) from=35u to=40u
meas tran m_irep31 avg i(virep) from=55u to=60u
meas tran m_vbn31 avg i(vvbn) from=55u to=60u
meas tran m_idd31 avg i(vsup) from=55u to=60u
meas tran m_idd_off avg i(vsup) from=75u to=80u
meas tran m_vdd avg v(vdd) from=75u to=80u
meas tran m_virep16 avg v(irep) from=35u to=40u
meas tran m_vvbn16 avg v(vbn) from=35u to=40u
meas tran m_vbn_off avg i(vvbn) from=75u to=80u

let irep_code0_ua = m_irep0*1e6
let irep_code16_ua = m_irep16*1e6
let irep_code31_ua = m_irep31*1e6
let vbn_code0_ua = m_vbn0*1e6
let vbn_code31_ua = m_vbn31*1e6
let idd_code31_ua = -m_idd31*1e6
let idd_off_ua = -m_idd_off*1e6
let supply_v = m_vdd
let irep_code16_v = m_virep16
let vbn_code16_v = m_vvbn16
let vbn_off_ua = m_vbn_off*1e6
echo irep_code0_ua = $&irep_code0_ua
echo irep_code16_ua = $&irep_code16_ua
echo irep_code31_ua = $&irep_code31_ua
echo vbn_code0_ua = $&vbn_code0_ua
echo vbn_code31_ua = $&vbn_code31_ua
echo idd_code31_ua = $&idd_code31_ua
echo idd_off_ua = $&idd_off_ua
echo supply_v = $&supply_v
echo irep_code16_v = $&irep_code16_v
echo vbn_code16_v = $&vbn_code16_v
echo vbn_off_ua = $&vbn_off_ua
.endc

.end
