# A limits file cut off inside a row.
[[spec]]
name = "transimpedance"
min = 
