* OUT held low by an NMOS that is always on
.subckt gw_channel VDD VSS IN IREF VREF IBIAS OUT
RIN VDD IN 100k
RREF VDD IREF 100k
RBIAS VDD IBIAS 10k
XMN OUT VDD VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMP OUT IN VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1
.ends gw_channel
