drivers bench
.include drivers.spice
.end
