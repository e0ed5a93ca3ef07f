* The cells of bench ton_block
.subckt ton vref out avdd vss
.ends ton
