no table here
