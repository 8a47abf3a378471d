sitcrl header: VDDP droop under 16 write-driver edges, and the switch's on-resistance

* header, switched on through a kit buffer
xhdr hdr_n vdd vddp 0 sitcrl_header
xdrv_hdr_n hdr_n 0 vbench 0 sg13g2_buf_1
chdr_n hdr_n 0 2f

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* VDDP load of the macro: 16 columns at 38 fF each (the extracted column's VDDP with its
* devices, charge of a 0.1 V step at ff, 1.32 V, 125 C) and the top-level rail's 90 fF
cvddp_columns vddp 0 608f
cvddp_rail vddp 0 90f

* Write edges of all 16 columns at once, twice: a write driver pulling its WBL high draws
* 0.26 mA peak and 28.5 fC from VDDP at ff, 1.32 V, 125 C (extracted column, D falling into an
* unmasked column), a pulse of about 0.22 ns at its base. 16 of them give 4.1 mA and 456 fC.
iedges vddp 0 pwl(0 0 5n 0 5.1n 4.1m 5.22n 0 25n 0 25.1n 4.1m 25.22n 0)

* a 2 mA step from 40 ns to 60 ns gives the switch's on-resistance
istep vddp 0 pwl(0 0 40n 0 40.1n 2m 60n 2m 60.1n 0)

.options method=gear reltol=1e-4
.csparam vdd_value={vdd}
.save v(vddp) v(vdd) v(hdr_n)
.tran 5p 65n

.control
set num_threads=1
run
rusage time
* the lowest VDDP over both edge bursts, against VDD
meas tran vddp_min min v(vddp) from=4n to=39n
meas tran vddp_idle find v(vddp) at=39n
meas tran vddp_step find v(vddp) at=59n
let droop = (vdd_value - vddp_min) / vdd_value
let droop_mv = (vdd_value - vddp_min) * 1000
let r_on = (vddp_idle - vddp_step) / 2m
echo "vddp_idle_v = $&vddp_idle"
echo "vddp_droop_mv = $&droop_mv"
echo "vddp_droop_frac = $&droop"
echo "r_on_ohm = $&r_on"
.endc
.end
