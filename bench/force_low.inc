* FORCE and FORCE_CODE low through their source impedance
vpins pins_source 0 0
rforce pins_source force 1k
rforce_code8 pins_source force_code8 1k
rforce_code7 pins_source force_code7 1k
rforce_code6 pins_source force_code6 1k
rforce_code5 pins_source force_code5 1k
rforce_code4 pins_source force_code4 1k
rforce_code3 pins_source force_code3 1k
rforce_code2 pins_source force_code2 1k
rforce_code1 pins_source force_code1 1k
rforce_code0 pins_source force_code0 1k
