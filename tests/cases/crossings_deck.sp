Deck for the crossing tests
.include ../../spice/core.spice
.include /opt/absolute.spice
.control
tran 1n 2u
.endc
.end
