// comments only
