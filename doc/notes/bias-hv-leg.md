# High-voltage leg for the LDO OTA tail

An sg13_hv_nmos gate on the lv gate line carries only nanoamperes, because the line sits at 0.29 to 0.42 V and the hv threshold is near 0.75 V.
Its current would also change by orders of magnitude between corners.

The 10 uA leg is therefore an lv NMOS (M31) on the filtered line, with an sg13_hv_nmos cascode (M32) between it and the ildo pin.
The cascode gate is ref_en, so the leg is off in sleep and the lv device never sees the vin domain.

Since every leg on the line moved to thick oxide (see the note on the leg gate current), M31 is an sg13_hv_nmos of 8 um like the other legs, and M32 stays as its switch.
