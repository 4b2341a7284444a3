{#- The specification's package around the block, from rf_port to rf_load -#}
* The package parameters and vdd come from the corner, and Lb and Lc from the
* sizing file.
.param f_centre = {(f_low + f_high) / 2}
.param l_b = {{ lb }}
.param l_c = {{ lc }}

* supply, bond wire and decoupling after it
vsupply supply 0 dc {vdd}
lvdd_bond supply vdd_pad {l_bond}
cvdd_decoupling vdd_pad gnd_die 1n
lground gnd_die 0 {l_ground}

* mode input
vbyp byp 0 dc {{ byp }}

* RF input: Lb with its loss, bond wire and pad
lb rf_port lb_loss {l_b}
rlb lb_loss rfin_board {6.283185307 * f_centre * l_b / q_offchip}
lrfin_bond rfin_board rfin_pad {l_bond}
crfin_pad rfin_pad gnd_die {c_pad}

* collector: Lc with its loss from the supply, bond wire and pad
lc supply lc_loss {l_c}
rlc lc_loss col_board {6.283185307 * f_centre * l_c / q_offchip}
lcol_bond col_board col_pad {l_bond}
ccol_pad col_pad gnd_die {c_pad}

* RF output: pad and bond wire
crfout_pad rfout_pad gnd_die {c_pad}
lrfout_bond rfout_pad rf_load {l_bond}

xlna vdd_pad gnd_die rfin_pad rfout_pad col_pad byp lna
