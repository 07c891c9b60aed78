Vpulse analog
