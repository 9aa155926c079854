.subckt scumble_heavy N1 N3 OUT MH PH IB HEAVY VDD VSS
* heavy-load compensation, switched at the n1 end
* Cm rises from 9.9 to 25.0 pF and Cp from 2.0 to 9.5 pF with HEAVY high
* Cph is set for the sizing rule's corner damping of 0.5 at 100 pF with the Miller part fixed
xcmh_a MH OUT cap_cmim w=70.9u l=70.9u
xcmh_b MH OUT cap_cmim w=70.9u l=70.9u
xcph N3 PH cap_cmim w=70.7u l=70.7u

* n1 sits near 0.23 V, so an nmos switch has 0.6 V of gate drive even at slow
* 4u/0.5u is near 2 kOhm at slow, a series zero near 5 MHz with the 15.1 pF
xswitch_m MH HEAVY N1 VSS sg13_lv_nmos w=4u l=0.5u ng=2
xswitch_p PH HEAVY N1 VSS sg13_lv_nmos w=2u l=0.5u ng=1

* While HEAVY is low each free plate is held at a replica of the n1 level of its own, so
* closing a switch shares no charge into n1. One replica for both plates would couple OUT
* into n3 through the two capacitors in series.
xhold_m MH HEAVYB VHM VSS sg13_lv_nmos w=1u l=0.5u ng=1
xhold_p PH HEAVYB VHP VSS sg13_lv_nmos w=1u l=0.5u ng=1

* replicas, half the master current into one series pair of mirror units,
* the current density of the mirror's n1d side
xreplica_m_source VHM IB VDD VDD sg13_lv_pmos w=1u l=4u ng=1
xreplica_m_1 VHM VHM VM1 VSS sg13_lv_nmos w=2u l=4u ng=2
xreplica_m_2 VM1 VHM VSS VSS sg13_lv_nmos w=2u l=4u ng=2
xreplica_p_source VHP IB VDD VDD sg13_lv_pmos w=1u l=4u ng=1
xreplica_p_1 VHP VHP VP1 VSS sg13_lv_nmos w=2u l=4u ng=2
xreplica_p_2 VP1 VHP VSS VSS sg13_lv_nmos w=2u l=4u ng=2

* mode line inverter
xinvert_n HEAVYB HEAVY VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
xinvert_p HEAVYB HEAVY VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1
.ends
