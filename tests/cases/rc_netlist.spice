* No leaf cells: the stand-in comparator defines everything itself
