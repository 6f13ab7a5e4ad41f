/* a made-up library of a cell with a missed arc, for tests */
