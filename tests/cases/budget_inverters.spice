* three inverters on IN, fed through 100 kohm from VDD, so OUT rises near 6 uA of input
.subckt stub_inverter A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMP Y A VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1
.ends stub_inverter

.subckt gw_channel VDD VSS IN IREF VREF IBIAS OUT
RIN VDD IN 100k
RREF VDD IREF 100k
RBIAS VDD IBIAS 10k
XI1 IN M VDD VSS stub_inverter
XI2 M N VDD VSS stub_inverter
XI3 N OUT VDD VSS stub_inverter
XD0 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
.ends gw_channel
