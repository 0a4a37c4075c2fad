# Records made outside CI
