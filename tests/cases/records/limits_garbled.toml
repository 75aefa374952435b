[[spec]]
name = "hg_gain"
figure = "gain.hg_db"
min = eight
