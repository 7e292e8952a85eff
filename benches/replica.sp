kimtiafrontend replica: closed-loop peaking of the replica tia with its filter load

vdd VDD 0 {vdd}
iin 0 REPLICA_IN dc 0 ac 1
xsupply VDD 0 VLOCAL supply_filter
xreplica VLOCAL 0 REPLICA_IN REPLICA_OUT tia_replica
xfilter 0 VLOCAL REPLICA_OUT REF lowpass

.control
ac dec 40 1e6 50e9
let z = mag(v(replica_out))
let zlow = -1
let zpeak = -1
meas ac zlow find z at=10e6
meas ac zpeak max z from=10e6 to=50e9
if zlow < 0 or zpeak < 0
  echo "replica: a measurement failed"
  quit 1
end
let peaking_db = 20 * log10(zpeak / zlow)
echo "rt_ohm = $&zlow"
echo "peaking_db = $&peaking_db"
.endc
.end
