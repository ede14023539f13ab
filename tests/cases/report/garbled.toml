# Limits cut short
[[spec]]
name = "eye"
min = 
