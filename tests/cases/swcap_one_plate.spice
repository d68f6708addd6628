* swcap with C2 replaced by 1 Ohm, so that C_on is one whole MIM
.subckt swcap P N G BIAS VSS
XC1 P nd cap_cmim w=4.3u l=4.3u m=1
R2 N ns 1
XM1 nd G ns VSS sg13_lv_nmos w=14u l=0.13u ng=7 m=1
XR1 nd BIAS VSS rhigh w=0.5u l=32u b=0 m=1
XR2 ns BIAS VSS rhigh w=0.5u l=32u b=0 m=1
.ends
