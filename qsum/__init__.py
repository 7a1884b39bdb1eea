"""Production test logic: benches and flow of qsum."""
