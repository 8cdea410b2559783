element of a kind that is not read
j1 d g s jmod
.end
