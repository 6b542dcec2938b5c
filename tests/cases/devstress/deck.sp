* Two-level deck for the device-stress reader
.include inner.sp
Vdd vdd 0 2
XTOP vdd mid 0 outer
.end
