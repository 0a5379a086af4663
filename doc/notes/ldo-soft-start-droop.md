# Soft-start RC removed

The first cut fed the amplifier through a 100 kohm, 2 pF soft-start RC after the 10 kHz reference filter. At wake the discharged 2 pF capacitor shared charge with the 80 pF filter capacitor, so the reference sat 2.2% low (26 mV at tt) and recovered only with the 16 us filter time constant. That left about 10 mV of a 36 mV settling window. The RC itself also needed about 3.5 time constants, roughly 800 ns, to come within 3%.

The RC, its series switch and its discharge switch were removed, and M11 now takes ref_filt directly. The reference no longer dips at wake, the soft-start resistor no longer adds its 35 nV/sqrt(Hz), and the ramp is set by the amplifier's slew rate instead. No overshoot was seen at any corner with the ldo_en edge applied to a settled filter.
