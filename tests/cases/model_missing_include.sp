deck whose include is not there
.include nowhere.spice
.end
