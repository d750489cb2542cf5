# Degradation report
