* Bias mirrors: one reference diode, five 1 uA sinks
.subckt bias ibias iec ipc izc itp itn avdd vss

* reference diode
xmref ibias ibias vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; long L for matching and output resistance

* 1:1 sinks
xmiec iec ibias vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; same unit as the diode
xmipc ipc ibias vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; same unit as the diode
xmizc izc ibias vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; same unit as the diode
xmitp itp ibias vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; same unit as the diode
xmitn itn ibias vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; same unit as the diode

cw_ibias ibias vss 20f ; gate line across the block
.ends bias
