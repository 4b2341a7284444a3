* lna_gain by hand: B-E 13.0 fF, COL-E 5.25 fF, B-COL 0.75 fF
.subckt lna_gain VB B COL E GND
X0 B__label2xt0 VB__label1xt0 GND rppd l=15.2u w=1u b=0
X1 COL B E GND npn13g2 nx=1
Rw0 E E__1 0.2
Rw1 E E__2 0.3
Cw0 B__label2xt0 E__1 1e-14
Cw1 E__2 B 2.5e-15
Cw2 B E 0.5f
Cw3 COL E__1 4e-15
Cw4 E__2 COL 1.25f
Cw5 B__label2xt0 COL 7.5e-16
Cw6 B GND 2e-14
Cw7 E__1 GND 7e-15
Cw8 COL VB__label1xt0 3e-15
Cw9 E__1 E__2 9e-15
Cw10 BIAS E 1e-13
.ends lna_gain
