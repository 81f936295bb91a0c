# KARDIS design and measurement package
