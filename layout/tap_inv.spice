* tap_inv stand-in: the stop-node tap load, until its xschem cell is in cells/
.subckt tap_inv in out vdd vss
XMP out in vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMN out in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
