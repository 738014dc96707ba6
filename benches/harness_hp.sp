.include $ROOT/benches/supplies.sp

* REFERENCE CURRENTS, one a branch
* The targets count only the currents that enter the pins, read by vipin_a and vipin_b.
iiref_a 0 iref_a_source pwl(0 0 100n 50u)
rleak_a iref_a_source 0 100meg
vipin_a iref_a_source iref_a 0
iiref_b 0 iref_b_source pwl(0 0 100n 50u)
rleak_b iref_b_source 0 100meg
vipin_b iref_b_source iref_b 0

.include $ROOT/benches/controller_hp.sp
