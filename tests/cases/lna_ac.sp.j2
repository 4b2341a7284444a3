LNA voltage gain into the matched load

* Rendered by tests/test_lna_rf.py with the package of loire/benches.py.
.csparam band_low = {f_low}
.csparam band_high = {f_high}

* 50 ohm source with an emf of 1 V
vsource rf_emf 0 dc 0 ac 1
rsource rf_emf rf_port 50

{{ package }}

rload rf_load 0 50

.control
ac lin {{ points }} $&band_low $&band_high
* S21 of a matched load: twice the load voltage over the emf
let gain_db = db(2 * v(rf_load))
let gain_min_db = vecmin(gain_db)
let gain_centre_db = gain_db[{{ centre }}]
echo "gain_min_db = $&gain_min_db"
echo "gain_centre_db = $&gain_centre_db"
.endc

.end
