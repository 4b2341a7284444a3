* lna_gain with a capacitor that has no value
.subckt lna_gain VB B COL E GND
X1 COL B E GND npn13g2 nx=1
Cw0 B__label2xt0 E__1 1e-14
Cw1 COL E__1 ten
.ends lna_gain
