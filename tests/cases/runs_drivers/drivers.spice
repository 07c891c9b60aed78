Abridge bridged
