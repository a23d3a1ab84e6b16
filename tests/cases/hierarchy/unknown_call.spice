* unknown_call: a call of a .subckt that the file does not define
.subckt unknown_call A Y IOVDD IOVSS
XI1 A Y IOVDD IOVSS inv_unit
.ends unknown_call
