# two corners and five rows, three held at combinations and two at the corners alone
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
res = "high"
cap = "high"
vdd = 3.0
temp = 125

[[spec]]
name = "dc_gain"
figure = "ac.gain_db"
min = 66
unit = "dB"
at = {temp = [27, 125], vdd = [3.0, 3.6]}

[[spec]]
name = "supply_current"
figure = "op.idd_ma"
max = 2
unit = "mA"
at = {temp = [27, 125], vdd = [3.0, 3.6]}

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 50
unit = "deg"
at = {temp = [27, 125], vdd = [3.0, 3.6]}

[[spec]]
name = "sfdr"
figure = "fft.sfdr_db"
min = 66
unit = "dB"

[[spec]]
name = "settling"
figure = "settle.settle_ns"
max = 120
unit = "ns"

[[spec]]
name = "cm_error"
figure = "op.vocm_err_mv"
max = 20
unit = "mV"
at = {temp = [27, 125], vdd = [3.0, 3.6]}

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 2
unit = "mV"
samples = 30
statistic = "sigma"
stretch = true
