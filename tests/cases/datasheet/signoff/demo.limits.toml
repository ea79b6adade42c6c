kind = "models"

[[spec]]
name = "vout"
figure = "reg.vout_v"
about = "output voltage within 0.5% at every corner"
unit = "V"
min = 2.4835
max = 2.5085
at = { iload = ["50u", "5m"] }

[[spec]]
name = "model_ugf"
figure = "model.ugf_err_pct"
about = "model crossover error"
unit = "%"
max = 20
