"""Device table of the open-collector output pair."""

PORTS = [("iopin", "vcore"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inn"),
         ("opin", "outp"), ("opin", "outn"), ("iopin", "tail")]

# Nets in pin order: HBT collector base emitter substrate, two-terminal parts top then bottom
GROUPS = [
    ("Switching pair", [
        ("npn", "Q1", ["outn", "base_p", "tail", "vss"], dict(nx=4), "6 mA fully switched, 1.5 mA per emitter"),
        ("npn", "Q2", ["outp", "base_n", "tail", "vss"], dict(nx=4), "6 mA fully switched, 1.5 mA per emitter"),
    ]),
    ("Input coupling", [
        ("cmim", "C1", ["inp", "base_p"], dict(w="6e-6", l="6e-6"), "54 fF, 25 fF of load on the tank"),
        ("cmim", "C2", ["inn", "base_n"], dict(w="6e-6", l="6e-6"), "54 fF, 25 fF of load on the tank"),
    ]),
    ("Base bias", [
        ("rppd", "R1", ["bias", "base_p"], dict(w="0.5e-6", l="7.5e-6"), "4 k, keeps the base off the bias cap"),
        ("rppd", "R2", ["bias", "base_n"], dict(w="0.5e-6", l="7.5e-6"), "4 k, keeps the base off the bias cap"),
        ("rppd", "R3", ["vcore", "bias"], dict(w="1e-6", l="4e-6"), "bias at 0.974 of vcore"),
        ("rppd", "R4", ["bias", "vss"], dict(w="1e-6", l="160e-6"), "bias at 0.974 of vcore, 28 uA"),
        ("cmim", "C3", ["bias", "vss"], dict(w="30e-6", l="30e-6"), "1.3 pF, AC ground for both bases"),
    ]),
    ("Wire load", [
        ("cpara", "C4", ["inp", "vss"], dict(c="3f"), "tank tap"),
        ("cpara", "C5", ["inn", "vss"], dict(c="3f"), "tank tap"),
        ("cpara", "C6", ["base_p", "vss"], dict(c="5f"), "base run"),
        ("cpara", "C7", ["base_n", "vss"], dict(c="5f"), "base run"),
        ("cpara", "C8", ["tail", "vss"], dict(c="10f"), "emitter node"),
        ("cpara", "C9", ["outp", "vss"], dict(c="10f"), "run to the pad"),
        ("cpara", "C10", ["outn", "vss"], dict(c="10f"), "run to the pad"),
    ]),
]
