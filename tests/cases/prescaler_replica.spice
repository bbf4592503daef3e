* Prescaler with a cascoded mirror input, a clock bias branch and a load replica loop
* Written by make netlist (xschem) from design/prescaler.sch while its sense followers were 0.13 um long,
* kept as the jitter paths tests' input
.subckt prescaler vdd vss ibias clkp clkn outp outn
XC_couple_p gate_p clkp cap_cmim w=10e-6 l=10e-6 m=1
XC_couple_n gate_n clkn cap_cmim w=10e-6 l=10e-6 m=1
XR_gate_p level gate_p vss rppd w=0.5e-6 l=19e-6 m=1 b=0
XR_gate_n level gate_n vss rppd w=0.5e-6 l=19e-6 m=1 b=0
XC_level level vss cap_cmim w=10e-6 l=10e-6 m=1
XM_mirror replica_tail ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=2 m=1
XM_mirror_cascode ibias level replica_tail vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XM_level_sink level_mirror ibias vss vss sg13_lv_nmos w=1u l=0.5u ng=2 m=1
XM_level_diode level_mirror level_mirror vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 m=1
XM_level_source level level_mirror vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 m=1
XR_level level level_foot vss rppd w=0.5e-6 l=24e-6 m=1 b=0
XM_level_foot level_foot level_foot vss vss sg13_lv_nmos w=1u l=0.5u ng=2 m=1
XR_sense vdd sense_top vss rppd w=2e-6 l=3.87e-6 m=1 b=0
XM_sense_diode sense_gate sense_gate sense_top vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1
XM_sense_sink sense_gate ibias vss vss sg13_lv_nmos w=4u l=1u ng=2 m=1
XM_replica replica_drain load_gate vdd vdd sg13_lv_pmos w=6.7u l=0.13u ng=2 m=1
XM_sense_replica replica_sense sense_gate replica_drain vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1
XM_replica_diode replica_sense replica_sense vss vss sg13_lv_nmos w=4u l=1u ng=2 m=1
XR_reference vdd reference_drain vss rppd w=2e-6 l=3.87e-6 m=1 b=0
XM_sense_reference error sense_gate reference_drain vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1
XM_replica_copy error replica_sense vss vss sg13_lv_nmos w=4u l=1u ng=2 m=1
XC_error error vss cap_cmim w=20e-6 l=20e-6 m=1
XM_pull load_gate error vss vss sg13_lv_nmos w=2u l=0.5u ng=2 m=1
XR_pull vdd load_gate vss rppd w=0.5e-6 l=38.4e-6 m=1 b=0
XMmaster_load_p master_q load_gate vdd vdd sg13_lv_pmos w=13.4u l=0.13u ng=4 m=1
XMmaster_load_n master_qb load_gate vdd vdd sg13_lv_pmos w=13.4u l=0.13u ng=4 m=1
XMmaster_sample_p master_qb outn master_sample vss sg13_lv_nmos w=24u l=0.13u ng=12 m=1
XMmaster_sample_n master_q outp master_sample vss sg13_lv_nmos w=24u l=0.13u ng=12 m=1
XMmaster_hold_p master_qb master_q master_hold vss sg13_lv_nmos w=12u l=0.13u ng=6 m=1
XMmaster_hold_n master_q master_qb master_hold vss sg13_lv_nmos w=12u l=0.13u ng=6 m=1
XMmaster_clock_p master_sample gate_p master_tail vss sg13_lv_nmos w=24u l=0.13u ng=12 m=1
XMmaster_clock_n master_hold gate_n master_tail vss sg13_lv_nmos w=24u l=0.13u ng=12 m=1
XMmaster_tail master_tail ibias vss vss sg13_lv_nmos w=48u l=0.5u ng=48 m=1
XMslave_load_p outp load_gate vdd vdd sg13_lv_pmos w=13.4u l=0.13u ng=4 m=1
XMslave_load_n outn load_gate vdd vdd sg13_lv_pmos w=13.4u l=0.13u ng=4 m=1
XMslave_sample_p outn master_q slave_sample vss sg13_lv_nmos w=24u l=0.13u ng=12 m=1
XMslave_sample_n outp master_qb slave_sample vss sg13_lv_nmos w=24u l=0.13u ng=12 m=1
XMslave_hold_p outn outp slave_hold vss sg13_lv_nmos w=12u l=0.13u ng=6 m=1
XMslave_hold_n outp outn slave_hold vss sg13_lv_nmos w=12u l=0.13u ng=6 m=1
XMslave_clock_p slave_sample gate_n slave_tail vss sg13_lv_nmos w=24u l=0.13u ng=12 m=1
XMslave_clock_n slave_hold gate_p slave_tail vss sg13_lv_nmos w=24u l=0.13u ng=12 m=1
XMslave_tail slave_tail ibias vss vss sg13_lv_nmos w=48u l=0.5u ng=48 m=1
.ends
