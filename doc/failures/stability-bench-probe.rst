Stability bench: false margins from the probe point
===================================================

Two bench faults gave loop gains that meant nothing. A vref shared through 10 kOhm coupled the separate loop
copies, so each copy now has its own sources. Breaking the loop at the inverting input missed the phase-1 path
from the output through Cs2 and vcm into the non-inverting input, which gave right-half-plane poles and a false
410 degree margin. The probe now sits at the amplifier's output.
