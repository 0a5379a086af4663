* Furlo top cell
* Wire loads on the nets between blocks are the kit's cparasitic estimates
* for the planned floorplan: the tank run to the buffer and detector, the
* tail runs from the mirror, and the logic runs from the sequencer.

* Oscillator, bias and output, fed by the core rail
.subckt furlo_rf vcore vddl vin vss iref ref_en bias_en det_clk code2 code1 code0 vtune outp outn det ildo
xbias iref vcore vddl vin vss ref_en bias_en tail_p tail_n tail_buf ibias_det ildo furlo_bias
xcore vcore vddl vss tp tn tail_p tail_n ibias_det code0 code1 code2 vtune bias_en det_clk det furlo_core
xind tp tn vcore furlo_ind
xbuf vcore vss tp tn outp outn tail_buf furlo_buf

* Routing estimates
xwtp tp vss cparasitic C=8f
xwtn tn vss cparasitic C=8f
xwtailp tail_p vss cparasitic C=10f
xwtailn tail_n vss cparasitic C=10f
xwtailb tail_buf vss cparasitic C=15f
xwdet det vss cparasitic C=5f
xwoutp outp vss cparasitic C=10f
xwoutn outn vss cparasitic C=10f
.ends furlo_rf

* Core rail, oscillator and output, with the nets that the sequencer drives
.subckt furlo_analog vin vddl vss vcore iref rst_n code2 code1 code0 vtune outp outn det ref_en ldo_en bias_en det_clk

* Core rail
xldo vin vddl vss vcore vcore ldo_en rst_n ildo furlo_ldo

* Oscillator, bias and output
xrf vcore vddl vin vss iref ref_en bias_en det_clk code2 code1 code0 vtune outp outn det ildo furlo_rf

* Routing estimates
xwdetclk det_clk vss cparasitic C=5f
xwbias bias_en vss cparasitic C=10f
xwref ref_en vss cparasitic C=5f
xwldo ldo_en vss cparasitic C=5f
xwildo ildo vss cparasitic C=10f
.ends furlo_analog

.subckt furlo vin vddl vss vcore iref clk rst_n en code2 code1 code0 vtune outp outn ready fault
xan vin vddl vss vcore iref rst_n code2 code1 code0 vtune outp outn det ref_en ldo_en bias_en det_clk furlo_analog

* Wake-up sequencer
xseq clk rst_n en det ref_en ldo_en bias_en det_clk ready fault vddl vss furlo_seq
.ends furlo
