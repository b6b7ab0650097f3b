* globodybias stimulus and well model

.param code=8 enable_at=800n enabled=0 clock_at=10n ramp=0 ramp_time=1u noise_at=1 noise_logic=0 noise_analog=0
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)} bit3={floor(code/8)}

* supplies, with an optional ramp from 0 V
* The 1 MHz square waves stay at zero until noise_at and then swing about zero, so the supplies keep the corner's mean.
vdda_ramp_source vdda_ramp 0 PWL(0 {vdd * (1 - ramp)} {ramp_time} {vdd})
vdda_source VDDA vdda_ramp PWL(0 0 {noise_at} 0 {noise_at + 5n} {noise_analog/2} {noise_at + 500n} {noise_analog/2}
+ {noise_at + 505n} {-noise_analog/2} {noise_at + 1000n} {-noise_analog/2} {noise_at + 1005n} {noise_analog/2}) r={noise_at + 5n}
vddl_ramp_source vddl_ramp 0 PWL(0 {vddl * (1 - ramp)} {ramp_time} {vddl})
vddl_source VDDL vddl_ramp PWL(0 0 {noise_at} 0 {noise_at + 5n} {noise_logic/2} {noise_at + 500n} {noise_logic/2}
+ {noise_at + 505n} {-noise_logic/2} {noise_at + 1000n} {-noise_logic/2} {noise_at + 1005n} {noise_logic/2}) r={noise_at + 5n}

* beat clock, 5 MHz, through a 1 kohm source
vclock clock_source 0 PULSE(0 {vddl} {clock_at} 2n 2n 98n 200n)
rclock clock_source BCLK 1k

* enable, or EN high from the operating point on, for runs from a preset filter
venable enable_source 0 PWL(0 {enabled * vdd} {enable_at} {enabled * vdd} {enable_at + 2n} {vdd})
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

* 1 uA bias with a mirror's output resistance, its supply ramping with VDDA
vbias_supply bias_supply 0 PWL(0 {vdd * (1 - ramp)} {ramp_time} {vdd})
ibias bias_supply IBIAS 1u
rbias bias_supply IBIAS 100meg

* domain well model
rwell VPW WELL 500
cwell WELL 0 100p
cwell_logic WELL VDDL 2p

* test pad and probe
cpad WELL_TEST 0 2p

* lock output into a logic input and wire
cload_lock LOCK 0 20f

xdut VDDA VDDL 0 BCLK EN TRIM0 TRIM1 TRIM2 TRIM3 IBIAS VPW WELL_TEST LOCK globodybias
