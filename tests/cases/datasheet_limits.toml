# Rows of both senses, a stretch row and a row with no figure in the run
kind = "models"

[[corner]]
name = "tt"
vdd = 2.5

[[spec]]
name = "s21"
about = "S21, least across 22 to 24 GHz"
figure = "sparam.s21_min_db"
min = 15
unit = "dB"

[[spec]]
name = "nf"
figure = "noise.nf_max_db"   # greatest in the band
max = 4.5
unit = "dB"

[[spec]]
name = "s21_mismatch"
figure = "sparam.s21_min_db"
min = 15
unit = "dB"
samples = 10
corners = ["tt", "slow_hot"]

[[spec]]
name = "p1db"
figure = "p1db.p1db_in_dbm"
min = -20
unit = "dBm"
stretch = true
