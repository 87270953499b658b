# The included half of the test configuration.
[[spec]]
name = "il_transmit"
figure = "sparams_transmit.il_max_db"
max = 3.0
about = "Insertion loss ANT-TX in transmit, worst from 9 to 11 GHz"
