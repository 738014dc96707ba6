.include $ROOT/benches/supplies.sp

* REFERENCE CURRENT
* The target counts only the current that enters the pin, read by vipin.
iiref 0 iref_source pwl(0 0 100n 50u)
rleak iref_source 0 100meg
vipin iref_source iref 0

.include $ROOT/benches/controller.sp
