include = "results/limits.toml"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 56
unit = "dB"
about = "Model SNDR"
