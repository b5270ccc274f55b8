* Design parameters

* CIC gate-drive rail, one value at every corner
.param vcic=0.70
