noise groups case: a small front end with one device of each kind

.include cells.spice

vdd VDD 0 1.2
xfe VDD 0 IN IBIAS OUTP OUTN frontend

.control
noise v(outp, outn) iphoto dec 20 1k 2G 1
.endc
.end
