* pll: voltquietclock core-clock PLL
.subckt pll VDD VSS REF EN PFDEN HOLD VSET0 VSET1 B0 B1 B2 B3 CLKOUT CNT FB LDET VCTRL

* bias and quiet rail
Xbias VDD VSS EN ipump ivco iamp ireg vmid vlo vhi bias
Xvsel VDD VSS vmid vlo vhi VSET0 VSET1 vset vsel
Xvreg VDD VSS ireg vddq vreg

* detector, pump and filter
Xpfd VDD VSS PFDEN REF FB up upb dn dnb LDET pfd
Xcp VDD VSS up upb dn dnb VCTRL dump ipump cp
Xcpbuf VDD VSS VCTRL dump iamp cpbuf
Xlpf VDD VSS VCTRL vset HOLD lpf

* oscillator
Xcoil lp ln VSS coil
Xvco VDD vddq VSS lp ln VCTRL B0 B1 B2 B3 ivco ckv vco

* dividers and output
Xtspc vddq VSS ckv ck2 tspc
Xclkout VDD vddq VSS ck2 CLKOUT qb clkout
Xdiv6 VDD VSS qb CNT FB HOLD div6
.ends pll
