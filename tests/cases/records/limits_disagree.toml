[[spec]]
name = "one"
figure = "gain.hg_db"
min = 8

[[spec]]
name = "two"
figure = "gain.hg_db"
min = 9
