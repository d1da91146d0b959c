# A template cut off inside its first table

[row
site_width = 0.48
height =
