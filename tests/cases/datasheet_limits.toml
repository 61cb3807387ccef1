kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40

[[spec]]
name = "gain"
about = "Conversion gain at 4 MHz, differential, extracted core"
figure = "receive.gain_db"
unit = "dB"
min = 22

[[spec]]
name = "offset_i"
about = "I output offset before trim, 3 sigma, LO stopped, extracted core"
figure = "offset.vos_i_mv"
unit = "mV"
min = -12
max = 12
samples = 30
statistic = "3sigma"
corners = ["tt", "ss_cold"]

[[spec]]
name = "iip3"
about = "IIP3, two tones 500 kHz apart near 4 MHz, model"
figure = "receive.model_iip3_dbm"
unit = "dBm"
min = -15
stretch = true
