* clkout: splitter, symmetric divide-by-2 and output buffer
.subckt clkout VDD VDDQ VSS CK2 OUT QB
Xsplitter VDDQ VSS CK2 clkn clkp splitter
Xdivsym VDDQ VSS clkn clkp q QB divsym
Xoutbuf VDD VDDQ VSS q OUT outbuf
.ends clkout
