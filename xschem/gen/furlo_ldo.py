"""Device table of the LDO."""

PORTS = [("iopin", "vin"), ("iopin", "vddl"), ("iopin", "vss"), ("iopin", "vcore"),
         ("ipin", "sense"), ("ipin", "ldo_en"), ("ipin", "rst_n"), ("iopin", "ibias")]

# Nets in pin order: MOS drain gate source bulk, HBT collector base emitter
# substrate, two-terminal parts top then bottom
GROUPS = [
    ("Enable level shifter", [
        ("lvp", "M1", ["ldo_en_n", "ldo_en", "vddl", "vddl"], dict(w="0.5u", l="0.5u"), "long L, sleep leakage"),
        ("lvn", "M2", ["ldo_en_n", "ldo_en", "vss", "vss"], dict(w="0.5u", l="0.5u"), "long L, sleep leakage"),
        ("hvn", "M3", ["en_hv_n", "ldo_en", "vss", "vss"], dict(w="4u", l="0.45u"), "beats M5 at 1.14 V drive"),
        ("hvn", "M4", ["en_hv", "ldo_en_n", "vss", "vss"], dict(w="4u", l="0.45u"), "beats M6 at 1.14 V drive"),
        ("hvp", "M5", ["en_hv_n", "en_hv", "vin", "vin"], dict(w="0.3u", l="1u"), "weak latch load"),
        ("hvp", "M6", ["en_hv", "en_hv_n", "vin", "vin"], dict(w="0.3u", l="1u"), "weak latch load"),
    ]),
    ("Reference filter, bypassed in reset", [
        ("rhigh", "R1", ["vddl", "ref_filt"], dict(w="1e-6", l="150e-6"), "200 k, 10 kHz with C1"),
        ("cmim", "C1", ["ref_filt", "vss"], dict(w="73e-6", l="73e-6", m=10), "80 pF, filter pole"),
        ("lvp", "M7", ["ref_filt", "rst_n", "vddl", "vddl"], dict(w="2u", l="0.13u"), "settles C1 within reset"),
    ]),
    ("Error amplifier", [
        ("hvn", "M10", ["mirror", "sense", "tail", "vss"], dict(w="20u", l="4u", ng=4), "low gm for phase margin, 80 um2"),
        ("hvn", "M11", ["gate", "ref_filt", "tail", "vss"], dict(w="20u", l="4u", ng=4), "low gm for phase margin, 80 um2"),
        ("hvn", "M19", ["tail", "en_hv", "ibias", "vss"], dict(w="10u", l="0.45u"), "opens the leg path in sleep"),
        ("hvp", "M12", ["mirror", "mirror", "vin", "vin"], dict(w="20u", l="1u", ng=4), "low Vsg at ss cold"),
        ("hvp", "M13", ["gate", "mirror", "vin", "vin"], dict(w="20u", l="1u", ng=4), "low Vsg at ss cold"),
    ]),
    ("Pass device, park and start-up pull-down", [
        ("hvp", "M14", ["vcore", "gate", "vin", "vin"], dict(w="6000u", l="0.4u", ng=600), "15 mA at 0.36 V dropout, ss -10 C"),
        ("hvp", "M15", ["gate", "en_hv", "vin", "vin"], dict(w="2u", l="0.4u"), "holds pass gate at vin"),
        ("hvn", "M18", ["gate", "ldo_en", "vcore", "vss"], dict(w="2u", l="0.45u"), "0.3 mA, off once vcore nears vddl - Vth"),
    ]),
    ("Compensation and output capacitor", [
        ("cmim", "C3", ["gate", "cc_mid"], dict(w="45.5e-6", l="45.5e-6"), "3.1 pF, margin against slew rate"),
        ("rppd", "R4", ["cc_mid", "vcore"], dict(w="2e-6", l="76e-6"), "10 k, zero near the output pole"),
        ("cmim", "C4", ["vcore", "vss"], dict(w="73e-6", l="73e-6", m=5), "40 pF, takes fast kicks, 10 MHz pole at no load"),
    ]),
    ("Bleeder and discharge", [
        ("rppd", "R3", ["vcore", "bleed"], dict(w="2e-6", l="88e-6"), "100 uA at 1.2 V"),
        ("hvn", "M16", ["bleed", "en_hv", "vss", "vss"], dict(w="2u", l="0.45u"), "bleeder off in sleep"),
        ("hvn", "M17", ["vcore", "en_hv_n", "vss", "vss"], dict(w="10u", l="0.45u"), "discharges vcore in 100 ns"),
    ]),
    ("Wire load", [
        ("cpara", "C5", ["vcore", "vss"], dict(c="100f"), "vcore routing"),
        ("cpara", "C6", ["gate", "vss"], dict(c="30f"), "pass gate routing"),
    ]),
]
