# no cell or arc state is left out
