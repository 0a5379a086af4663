# Core never started in the whole-macro run

The first top run at typical (signoff sim, top bench, tt) reached bias_en at 872 ns, but the tank stayed at about 0.1 mV differential for the remaining 200 ns, so ready never rose. The deck had no maximum step, and through the sleep, REF and LDO states ngspice had settled on steps of 20 to 50 ps. At 4.6 GHz that is 1.4 rad a step, where Gear integration damps a resonance far faster than the core's negative resistance can grow it, and the 0.1 mV ring is too small for the truncation-error control to shorten the step.

A global maximum step of 4 ps would have made the 870 ns before bias_en cost as much as the oscillation itself. The whole-macro decks now carry an isolated step pacer, a 12 GHz sine into its own RC that starts just before bias_en. It holds the step near 3.8 ps from there on and costs nothing before. In the next top run at typical the tank grew and ready rose 49.9 ns after bias_en. The trrandom current source in that deck injected nothing (see `start-noise-source.md`), so the growth was seeded by the bias_en edge. A hand run of the start-up circuit at -10 C (code 7, vtune 1.0 V) with a 10 GHz pacer grew within about 1 ns of the same run at a fixed 4 ps step, and a 1 ns step with no pacer never started, with Gear or trapezoidal integration.
