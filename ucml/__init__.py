# ucml cell generator
