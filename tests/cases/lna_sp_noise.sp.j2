LNA noise figure from the two-port noise analysis

* Rendered by tests/test_lna_rf.py with the ports and package of loire/benches.py.
.csparam centre_hz = {(f_low + f_high) / 2}

{{ ports }}

{{ package }}

.control
* ngspice refers NF to a 50 ohm source at the circuit temperature
sp lin 1 $&centre_hz $&centre_hz 1
let nf_circuit_db = real(NF)
echo "nf_circuit_db = $&nf_circuit_db"
.endc

.end
