* static code, set by the deck's control
vb7 d7 0 0
vb6 d6 0 0
vb5 d5 0 0
vb4 d4 0 0
vb3 d3 0 0
vb2 d2 0 0
vb1 d1 0 0
vb0 d0 0 0
