# Deepest module of the import case
DEPTH = 2
