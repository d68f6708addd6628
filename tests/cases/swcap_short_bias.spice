* swcap with bias resistors half as long as the sizes give, so that the
* off-state parallel resistance is about half the hand value
.subckt swcap P N G BIAS VSS
XC1 P nd cap_cmim w=4.3u l=4.3u m=1
XC2 N ns cap_cmim w=4.3u l=4.3u m=1
XM1 nd G ns VSS sg13_lv_nmos w=14u l=0.13u ng=7 m=1
XR1 nd BIAS VSS rhigh w=0.5u l=16u b=0 m=1
XR2 ns BIAS VSS rhigh w=0.5u l=16u b=0 m=1
.ends
