* Bench load: wire to the load point, tile decoupling and the static load
* 0.5 Ohm is the estimated wire from the macro's vout pin to the tile's load point. vsense is
* taken at the load point in every bench, so the loop regulates across this wire.
rwire vout_pin vout 0.5

* The sink carries iload with no small-signal conductance near 1.2 V and fades out
* below about 0.3 V, so a bench can start it at the input ramp.
cload vout 0 200p
vstatic vout static 0
bstatic static 0 i = {iload} * (1 - exp(-max(v(static), 0) / 0.1))
vrefsource vref_source 0 {vref}
* the reference's own noise is not the regulator's
rrefsource vref_source vref 1k noisy=0
