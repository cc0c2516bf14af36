"""Layout checks of ragcell cells, one module per check."""
