ota1: error amplifier latched at ss_cold
========================================

The first error amplifier was self-biased, with diode-connected PMOS over a 19 nA sink. At ss_cold its PMOS could
not carry the sink current, and the operating point settled with x near VDD, y near ground and the output at a
rail. The amplifier's PMOS inputs are now gate-biased from vbp over a wide NMOS mirror, so they keep their headroom
at every corner.
