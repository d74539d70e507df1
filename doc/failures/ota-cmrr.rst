ota1: CMRR short of 30 dB
=========================

With L=1.5 error-amplifier inputs over an L=4 NMOS mirror, the CMRR was 29 dB at tt. Lengthening them to L=3 and
L=8 raised it to 33 dB.
