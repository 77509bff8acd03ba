# Worst slack at each corner into the finish metrics. The stock metrics give
# only the worst over both corners.
utl::metric_float "timing__setup__ws__corner:slow" [sta::worst_slack -corner slow -max]
utl::metric_float "timing__hold__ws__corner:fast" [sta::worst_slack -corner fast -min]
