* ============================================================================
* harness.inc  Supply, source, bias and pin drive for Addaf
* ============================================================================
* Pin levels start from the parameters rng (1 selects 10 MHz) and code (trim,
* 0 to 15). Benches move them with alter. With supply_start=0 the supply and
* the reference current ramp up over tramp.

.param rng=0 code=7 supply_start={vdd} tramp=1u
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)}

* ----------------------------------------------------------------------------
* Supply and reference current
* ----------------------------------------------------------------------------
vsup  vdd   0     dc {vdd} pwl(0 {supply_start} {tramp} {vdd})
ibias vdd   ibias dc 20u   pwl(0 {20u*supply_start/vdd} {tramp} 20u)
rbias vdd   ibias 5meg

* ----------------------------------------------------------------------------
* 100 ohm differential source at vcm
* ----------------------------------------------------------------------------
vsigp sigp  vcm   dc 0 ac 0.5     sin(0 0 1meg)
vsign sign  vcm   dc 0 ac 0.5 180 sin(0 0 1meg)
rsrcp sigp  inp   50
rsrcn sign  inn   50

* ----------------------------------------------------------------------------
* Range and trim pins, 100 ohm drivers
* ----------------------------------------------------------------------------
vrange range_drv 0 dc {vdd*rng} pwl(0 {vdd*rng} 1 {vdd*rng})
vtrim0 trim0_drv 0 dc {vdd*bit0}
vtrim1 trim1_drv 0 dc {vdd*bit1}
vtrim2 trim2_drv 0 dc {vdd*bit2}
vtrim3 trim3_drv 0 dc {vdd*bit3}
rrange range_drv range_sel 100
rtrim0 trim0_drv trim0     100
rtrim1 trim1_drv trim1     100
rtrim2 trim2_drv trim2     100
rtrim3 trim3_drv trim3     100

* ----------------------------------------------------------------------------
* Filter and ADC load
* ----------------------------------------------------------------------------
xdut vdd 0 inp inn outp outn vcm ibias range_sel trim0 trim1 trim2 trim3 addaf
cloadp outp 0 2p
cloadn outn 0 2p
