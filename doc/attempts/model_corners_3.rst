.. ------------------------------------------------------------------ model_corners_3.rst
.. Model against the settle run, third attempt

=============================================
 Model against the settle run, third attempt
=============================================

A copy of the slow settle deck with a 0 V source in series with the pump's
output showed where the model and the transistors part. Over the first 17
reference cycles after the step the pump delivered 81 to 89% of the charge
that the model's DC currents and overlap gave for the same phase error, and
about 4 fC a cycle less than that near zero error. The DC currents hardly
move with the output voltage (326.2 to 325.8 uA for UP from 0.55 to 0.67 V
at slow), so the shortfall comes from the pulses themselves. The dump node
sat 30 mV above the output before the step and lagged it by up to 21 mV
during the acquisition, and the nodes between the cascodes and the switches
swung by 80 to 150 mV within each cycle.

The plant now measures the pump's pulse transfer as well as its DC sweeps.
Three PFDs and pumps run with held outputs, with div coincident with ref and
150 ps late and early. The change of a cycle's charge with the offset gives
the current that UP and DN pulses deliver, which scales the DC sweeps, and
the charge at coincident edges less the pulse currents' difference times
the overlap is a switching charge that the time model adds to every cycle.
At slow the pulses deliver 0.995 of the DC current for UP and 0.916 for DN,
and the switching charge is -12.9 fC.

``signoff sim signoff/solaf.toml settle --corner C`` on the schematic then
gave a model_error_pct of 6.4% at tt, 18.7% at slow and 17.6% at fast,
against the specification's 20%. The settled errors stay apart at slow
(21.3 ps on transistors against 5.7 ps in the model). The dump node's lag
during the acquisition is not in the model and is the likeliest cause, but
that was not isolated.

A run with each pump driving its own filter network instead of a held
output gave 0.934 and 0.896 for the pulse currents and -8.5 fC at slow. It
was not adopted, because the three filter networks make the plant's pump
run about 7 CPU minutes longer at every bench that measures the plant.
