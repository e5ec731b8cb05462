"""TUNREF: a chopped 1.25 V bandgap reference on SKY130. Python side: the trim-code search (tunref.trim) and the
waveform measures shared by the benches (tunref.measure)."""
