* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdig}

* bench reference from a supply of its own, so that avdd and dvdd currents exclude it
Vrefsup refsup 0 {vdd}
Iref refsup iref 10u
Rrefout refsup iref 10Meg

* mixer model: 100 ohm differential source at 1.15 V common mode
* the tone is on from tonea to toneb and again after tonec, each start on a zero crossing
Vicm icm 0 1.15
Vinp spa icm dc 0 ac {inac}
Vinn sna icm dc 0
Btonep sp spa v = {vamp / 2} * sin(2 * pi * {ftone} * time) * (u(time - {tonea}) * u({toneb} - time) + u(time - {tonec}))
Btonen sn sna v = {-vamp / 2} * sin(2 * pi * {ftone} * time) * (u(time - {tonea}) * u({toneb} - time) + u(time - {tonec}))
Rsp sp inp 50 noisy=0
Rsn sn inn 50 noisy=0

* adc inputs
Cadcp outp 0 1p
Cadcn outn 0 1p
