* LNA bench fixture
.include ../ip/lna.spice

* Trim code bits
.param code=16
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

* Supply and reference
Vdd vdd 0 {vdd}
Iref 0 iref 20u
Rref iref 0 1meg

* Static trim pins through 1 kOhm
Vtrim0 trim0_s 0 {vdd*bit0}
Rtrim0 trim0_s trim0 1k
Vtrim1 trim1_s 0 {vdd*bit1}
Rtrim1 trim1_s trim1 1k
Vtrim2 trim2_s 0 {vdd*bit2}
Rtrim2 trim2_s trim2 1k
Vtrim3 trim3_s 0 {vdd*bit3}
Rtrim3 trim3_s trim3 1k
Vtrim4 trim4_s 0 {vdd*bit4}
Rtrim4 trim4_s trim4 1k

* Macro
Xdut rfin rfout vdd 0 iref en trim0 trim1 trim2 trim3 trim4 lna
