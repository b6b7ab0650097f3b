* globodybias stimulus and well model

.param code=8 enable_at=800n clock_at=10n ramp=0 ramp_time=1u noise_at=1 noise_logic=0 noise_analog=0
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)} bit3={floor(code/8)}

* supplies, with optional 1 MHz square waves centred on the corner's levels and an optional ramp from 0 V
vdda_source VDDA vdda_ramp PULSE({vdd - noise_analog/2} {vdd + noise_analog/2} {noise_at} 5n 5n 495n 1u)
vdda_ramp_source vdda_ramp 0 PWL(0 {-vdd * ramp} {ramp_time} 0)
vddl_source VDDL vddl_ramp PULSE({vddl - noise_logic/2} {vddl + noise_logic/2} {noise_at} 5n 5n 495n 1u)
vddl_ramp_source vddl_ramp 0 PWL(0 {-vddl * ramp} {ramp_time} 0)

* beat clock, 5 MHz, through a 1 kohm source
vclock clock_source 0 PULSE(0 {vddl} {clock_at} 2n 2n 98n 200n)
rclock clock_source BCLK 1k

* enable
venable enable_source 0 PWL(0 0 {enable_at} 0 {enable_at + 2n} {vdd})
renable enable_source EN 1k

* code pins through 10 kohm
vtrim0 trim0_source 0 {vdd * bit0}
vtrim1 trim1_source 0 {vdd * bit1}
vtrim2 trim2_source 0 {vdd * bit2}
vtrim3 trim3_source 0 {vdd * bit3}
rtrim0 trim0_source TRIM0 10k
rtrim1 trim1_source TRIM1 10k
rtrim2 trim2_source TRIM2 10k
rtrim3 trim3_source TRIM3 10k

* 1 uA bias with a mirror's output resistance
vbias_supply bias_supply 0 {vdd}
ibias bias_supply IBIAS 1u
rbias bias_supply IBIAS 100meg

* well model
rwell VPW VPW_REPLICA 500
cwell VPW_REPLICA 0 100p
cwell_logic VPW_REPLICA VDDL 2p

* test pad and probe
cpad WELL_TEST 0 2p

xdut VDDA VDDL 0 BCLK EN TRIM0 TRIM1 TRIM2 TRIM3 IBIAS VPW VPW_REPLICA WELL_TEST globodybias
