[[spec]]
name = "s21"
figure = "sparam.s21_min_db"
min = 15
unit = dB
