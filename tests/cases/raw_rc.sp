Sine into an RC low-pass, written as binary and ASCII raw files

* 1 MHz sine across a 1.6 MHz pole, so v(out) swings below zero
vin in 0 dc 0 sin(0.5 1 1meg)
rseries in out 1k
cshunt out 0 100p

.control
tran 10n 5u 1u
write rc.raw v(out)

* Write the ASCII copy with 17 digits, so that every double comes back exactly
set filetype=ascii
set rawfileprec=17
write rc_ascii.raw v(out)

* complex file of a small-signal run
set filetype=binary
ac dec 5 1k 10meg
write rc_ac.raw v(out)
.endc

.end
