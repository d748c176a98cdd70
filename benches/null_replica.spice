* ============================================================================
* null_replica.spice    Preamplifier and trim DAC for DC nulls
* ============================================================================

* Bias, preamplifier and trim DAC as in the slice, with the differential
* input, the injection and the code bits on sources that the control
* block alters.

.include $ROOT/benches/fixtures.spice

* The replica's preamplifier is the schematic, which equals the drawn one at
* DC, because the extraction adds capacitance only.
.include $ROOT/circuits/duras_preamp.spice

Vreplica  replica_supply 0 {vdd}
Vrcm      replica_cm     0 0.8
Vrdm      replica_dm     0 0
Erp       replica_inp replica_cm replica_dm 0  0.5
Ern       replica_inn replica_cm replica_dm 0 -0.5
Irinj     replica_supply replica_injn 0
Vrp0 replica_dp0 0 0
Vrp1 replica_dp1 0 0
Vrp2 replica_dp2 0 0
Vrp3 replica_dp3 0 0
Vrp4 replica_dp4 0 0
Vrp5 replica_dp5 0 0
Vrn0 replica_dn0 0 0
Vrn1 replica_dn1 0 0
Vrn2 replica_dn2 0 0
Vrn3 replica_dn3 0 0
Vrn4 replica_dn4 0 0
Vrn5 replica_dn5 0 0
Xreplica replica_inp replica_inn replica_outp replica_outn replica_injn
+ replica_dp0 replica_dp1 replica_dp2 replica_dp3 replica_dp4 replica_dp5
+ replica_dn0 replica_dn1 replica_dn2 replica_dn3 replica_dn4 replica_dn5
+ replica_supply duras_null_replica
