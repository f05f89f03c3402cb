"""tensyn: spec-to-layout sizing of a SKY130 differential input stage and its bias."""
