* The cells of bench steady1
* zc_core, extracted by Magic
.subckt zc_core sw vss
.ends zc_core
