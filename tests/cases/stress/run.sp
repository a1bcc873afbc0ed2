* stress case
.include cells.spice
Xdut in out hv 0 top
Vin in 0 PWL(0 0 1u 1)
.control
tran 10n 1u
.endc
.end
