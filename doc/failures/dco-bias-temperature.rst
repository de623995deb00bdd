DCO bias current not flat over temperature
==========================================

What failed
-----------
The beta multiplier was meant to give a reference current I_B that is flat from -40 to 125 C. It
gives 6.1 uA at -40 C, 7.3 uA at 27 C and 8.8 uA at 125 C (tt), about +21% and -17%.

Cause
-----
In strong inversion the multiplier's current goes as 1 / (mu R^2). With mobility falling about as
T^-1.5, a flat current needs a resistor coefficient near +2.5e-3 per K. The kit's largest positive
coefficient is diffusion or n-well at about +1.4e-3 per K, and xhigh_po adds about -2.5e-3 per K, so
no series mix reaches it. Even diffusion alone leaves about +2.2e-3 per K. With smaller multiplier
devices (0.5 um by 2 um) the multiplier ran in weak inversion, where the current is proportional to
absolute temperature, and the drift was no better.

Consequence
-----------
The resistor is 90% n-diffusion and 10% xhigh_po, the flattest mix that keeps the area small. The
ring frequency does not depend on I_B, because V_SW is 2 I_B R from the same resistor and the DAC
current is a multiple of I_B, so f follows 1/(R C). The temperature drift of I_B shows only in power
and in DAC headroom, which the slow corner (125 C) covers.

Run
---
An operating-point deck of the bias alone at tt, at -40, 27 and 125 C, in a development run.
