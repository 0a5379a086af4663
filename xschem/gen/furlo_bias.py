"""Device table of the switchable bias mirror."""

PORTS = [("ipin", "iref"), ("iopin", "vcore"), ("iopin", "vddl"), ("iopin", "vin"), ("iopin", "vss"),
         ("ipin", "ref_en"), ("ipin", "bias_en"), ("iopin", "tail_p"), ("iopin", "tail_n"),
         ("iopin", "tail_buf"), ("iopin", "ibias_det"), ("iopin", "ildo")]

# Nets in pin order: MOS drain gate source bulk, HBT collector base emitter
# substrate, two-terminal parts top then bottom
GROUPS = [
    ("Reference", [
        ("lvn", "M1", ["iref", "iref", "vss", "vss"], dict(w="20u", l="2u", ng=4), "20 uA, long against Vds error"),
        ("lvn", "M2", ["iref", "ref_en_b", "vss", "vss"], dict(w="2u", l="0.13u"), "shunts iref in sleep"),
        ("lvn", "M3", ["mirror_p", "iref", "vss", "vss"], dict(w="40u", l="2u", ng=8), "40 uA, twice M1"),
        ("lvp", "M4", ["mirror_p", "mirror_p", "vddl", "vddl"], dict(w="16u", l="2u", ng=4), "40 uA diode"),
        ("lvp", "M5", ["line_raw", "mirror_p", "vddl", "vddl"], dict(w="80u", l="2u", ng=20), "200 uA, five times M4"),
        ("lvp", "M6", ["mirror_p", "ref_en", "vddl", "vddl"], dict(w="1u", l="0.13u"), "off in sleep"),
    ]),
    ("Line driver", [
        ("lvn", "M7", ["line_raw", "line_raw", "vss", "vss"], dict(w="65u", l="0.5u", ng=13), "200 uA, one det leg"),
        ("lvn", "M8", ["line_raw", "ref_en_b", "vss", "vss"], dict(w="2u", l="0.13u"), "grounds line in sleep"),
    ]),
    ("Line filter", [
        ("rhigh", "R1", ["line_raw", "line"], dict(w="0.5e-6", l="370e-6"), "1.1 Mohm, 7 kHz with gates"),
        ("lvn", "M9", ["line_raw", "bypass", "line", "vss"], dict(w="20u", l="0.13u", ng=2), "wake bypass, 20 pF in 30 ns"),
        ("lvn", "M10", ["line", "ref_en_b", "vss", "vss"], dict(w="2u", l="0.13u"), "grounds gates in sleep"),
    ]),
    ("Bypass timer", [
        ("lvp", "M11", ["timer", "ref_en", "vddl", "vddl"], dict(w="1u", l="0.13u"), "timer reset"),
        ("rhigh", "R2", ["timer", "timer_low"], dict(w="0.5e-6", l="320e-6"), "bypass held about 2 us"),
        ("lvn", "M12", ["timer_low", "ref_en", "vss", "vss"], dict(w="1u", l="0.13u"), "timer discharge"),
        ("cmim", "C1", ["timer", "vss"], dict(w="36e-6", l="36e-6"), "2 pF timer"),
        ("lvn", "M13N", ["timer_b", "timer", "vss", "vss"], dict(w="0.3u", l="1u"), "slow edge, long L"),
        ("lvp", "M13P", ["timer_b", "timer", "vddl", "vddl"], dict(w="0.3u", l="1u"), "slow edge, long L"),
        ("lvn", "M14N", ["bypass", "timer_b", "vss", "vss"], dict(w="1u", l="0.13u"), "drives the bypass gate"),
        ("lvp", "M14P", ["bypass", "timer_b", "vddl", "vddl"], dict(w="2u", l="0.13u"), "drives the bypass gate"),
    ]),
    ("Enables", [
        ("lvn", "M15N", ["ref_en_b", "ref_en", "vss", "vss"], dict(w="1u", l="0.13u"), "minimum logic"),
        ("lvp", "M15P", ["ref_en_b", "ref_en", "vddl", "vddl"], dict(w="2u", l="0.13u"), "minimum logic"),
        ("lvn", "M16N", ["steer_x", "bias_en", "vss", "vss"], dict(w="1u", l="0.13u"), "minimum logic"),
        ("lvp", "M16P", ["steer_x", "bias_en", "vddl", "vddl"], dict(w="2u", l="0.13u"), "minimum logic"),
        ("lvn", "M17N", ["steer", "steer_x", "vss", "vss"], dict(w="8u", l="0.13u"), "steering gates, 2 pF"),
        ("lvp", "M17P", ["steer", "steer_x", "vddl", "vddl"], dict(w="16u", l="0.13u"), "twice the NMOS, even edges"),
        ("lvn", "M18N", ["steer_b", "steer", "vss", "vss"], dict(w="8u", l="0.13u"), "steering gates, 2 pF"),
        ("lvp", "M18P", ["steer_b", "steer", "vddl", "vddl"], dict(w="16u", l="0.13u"), "twice the NMOS, even edges"),
    ]),
    ("Dummy base bias", [
        ("rppd", "R3", ["vcore", "dummy_bias"], dict(w="1e-6", l="4e-6"), "ratio 0.976, as the buffer"),
        ("rppd", "R4", ["dummy_bias", "vss"], dict(w="1e-6", l="160e-6"), "28 uA divider"),
        ("cmim", "C2", ["dummy_bias", "vss"], dict(w="30e-6", l="30e-6"), "1.3 pF tap decoupling"),
    ]),
    ("Steered legs", [
        ("lvn", "M19", ["tail_p_leg", "line", "vss", "vss"], dict(w="650u", l="0.5u", ng=130), "2 mA, weak inversion"),
        ("lvn", "M20", ["tail_p", "steer", "tail_p_leg", "vss"], dict(w="140u", l="0.13u", ng=14), "25 mV at 2 mA, ss"),
        ("lvn", "M21", ["tail_p_dummy", "steer_b", "tail_p_leg", "vss"], dict(w="140u", l="0.13u", ng=14), "as the main switch"),
        ("npn", "Q1", ["vcore", "dummy_bias", "tail_p_dummy", "vss"], dict(nx=2), "dummy emitter like the load"),
        ("lvn", "M22", ["tail_n_leg", "line", "vss", "vss"], dict(w="650u", l="0.5u", ng=130), "2 mA, weak inversion"),
        ("lvn", "M23", ["tail_n", "steer", "tail_n_leg", "vss"], dict(w="140u", l="0.13u", ng=14), "25 mV at 2 mA, ss"),
        ("lvn", "M24", ["tail_n_dummy", "steer_b", "tail_n_leg", "vss"], dict(w="140u", l="0.13u", ng=14), "as the main switch"),
        ("npn", "Q2", ["vcore", "dummy_bias", "tail_n_dummy", "vss"], dict(nx=2), "dummy emitter like the load"),
        ("lvn", "M25", ["tail_buf_leg", "line", "vss", "vss"], dict(w="1950u", l="0.5u", ng=390), "6 mA, weak inversion"),
        ("lvn", "M26", ["tail_buf", "steer", "tail_buf_leg", "vss"], dict(w="400u", l="0.13u", ng=40), "25 mV at 6 mA, ss"),
        ("lvn", "M27", ["tail_buf_dummy", "steer_b", "tail_buf_leg", "vss"], dict(w="400u", l="0.13u", ng=40), "as the main switch"),
        ("npn", "Q3", ["vcore", "dummy_bias", "tail_buf_dummy", "vss"], dict(nx=8), "dummy emitter like the load"),
        ("lvn", "M28", ["ibias_det_leg", "line", "vss", "vss"], dict(w="65u", l="0.5u", ng=13), "0.2 mA"),
        ("lvn", "M29", ["ibias_det", "steer", "ibias_det_leg", "vss"], dict(w="20u", l="0.13u", ng=2), "small drop at 0.2 mA"),
        ("lvn", "M30", ["ibias_det_dummy", "steer_b", "ibias_det_leg", "vss"], dict(w="20u", l="0.13u", ng=2), "as the main switch"),
        ("npn", "Q4", ["vcore", "dummy_bias", "ibias_det_dummy", "vss"], dict(nx=1), "dummy emitter like the load"),
        ("lvn", "M31", ["ildo_leg", "line", "vss", "vss"], dict(w="12.8u", l="0.5u", ng=2), "40 uA OTA tail"),
        ("hvn", "M32", ["ildo", "ref_en", "ildo_leg", "vss"], dict(w="16u", l="0.45u", ng=4), "low drop at 0.17 V"),
    ]),
    ("Wire load", [
        ("cpara", "C3", ["iref", "vss"], dict(c="10f"), "pin run"),
        ("cpara", "C4", ["line_raw", "vss"], dict(c="5f"), "driver node"),
        ("cpara", "C5", ["line", "vss"], dict(c="30f"), "gate line across the legs"),
        ("cpara", "C6", ["steer", "vss"], dict(c="20f"), "steering run"),
        ("cpara", "C7", ["steer_b", "vss"], dict(c="20f"), "steering run"),
        ("cpara", "C8", ["tail_p", "vss"], dict(c="10f"), "tail run"),
        ("cpara", "C9", ["tail_n", "vss"], dict(c="10f"), "tail run"),
        ("cpara", "C10", ["tail_buf", "vss"], dict(c="10f"), "tail run"),
        ("cpara", "C11", ["ibias_det", "vss"], dict(c="10f"), "detector run"),
        ("cpara", "C12", ["ildo", "vss"], dict(c="10f"), "run to the LDO"),    ]),
]
