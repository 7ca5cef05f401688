# hand-written test input: the degeneration branches and the load R_L of the plan's operating point budget
# Each branch is two equal halves in series, and each half is its number of equal parallel strips.
width = 1.41

[load]
strips = 3
length = 8.9

[[branch]]
name = "base"
total = 10741
strips_per_half = 3

[[branch]]
name = "1"
total = 22632
strips_per_half = 1

[[branch]]
name = "2"
total = 15432
strips_per_half = 2

[[branch]]
name = "3"
total = 10319
strips_per_half = 3

[[branch]]
name = "4"
total = 6718
strips_per_half = 4

[[branch]]
name = "5"
total = 4201
strips_per_half = 6

[[branch]]
name = "6"
total = 2457
strips_per_half = 9

[[branch]]
name = "7"
total = 1278
strips_per_half = 18
