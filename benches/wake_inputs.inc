* Clock, reset and wake request of the whole-macro benches
vclk clk_src 0 pulse(0 {vddl} 2n 200p 200p 4.8n 10n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 20n 0 20.2n {vddl})
rrst rst_src rst_n 50
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+0.2n} {vddl} {t_off} {vddl} {t_off+0.2n} 0)
ren en_src en 50
