.. ============================================================================
.. model_grid.rst  Model access time and error over supply and temperature
.. ============================================================================

==========
Model grid
==========

The model bench was run at the five process corners over 1.08, 1.14, 1.2, 1.26
and 1.32 V and -40, 0, 27, 85 and 125 C, with the array at the supply of the
periphery. At every point the bench simulates its blocks, evaluates the model
and checks it against a transient of the extracted column. The runs were made
by ``python3 scripts/sweeps.py model-grid --workers 6``, with build/venv/bin
first on PATH, from commit 29cd839 on 2026-12-26 11:21 UTC to commit 715a5cc
on 2026-12-26 12:15 UTC, and took 16381 s of CPU time in all. The figures are
the model's, with parameters from block simulations at the same point. The
noise term is an estimate from .noise, because ngspice has no periodic noise
analysis.

1. Results
==========

The table below gives the model's access time from CLK to Q, sense enable
after wl_en, the bitline differential at sense enable, the model's error
against the extracted column at sense enable and 100, 200 and 400 ps after the
word line reaches 50%, the error of its access against the transistor read,
the sense offset and noise sigmas and the read error probability per bit with
every sampled sigma at its 95% confidence limit. Every point is held to the
limits dv_error_pct <= 15, p_error <= 1e-09, dv_model_mv >= 170,
dv_100ps_error_pct <= 10, dv_200ps_error_pct <= 10, dv_400ps_error_pct <= 10,
t_sae_error_pct <= 10, access_error_pct <= 10, sigma_n_ratio >= 0.5,
sigma_n_ratio <= 2, p_error_95 <= 1e-09, access_ns <= 6 and to the budgets
dv_error_pct <= 8, access_ns <= 3.5, p_error <= 1e-12 (Forbit architecture,
section 5, Budgets).

======  ======  =======  =========  ========  =====  =========  =========  =========  =========  ==========  ===========  ==========  ==========  ======
Corner  VDD, V  Temp, C  access_ns  t_sae_ns  dv_mv  error_pct  100ps_pct  200ps_pct  400ps_pct  access_pct  sigma_os_mv  sigma_n_mv  p_error_95  Result
======  ======  =======  =========  ========  =====  =========  =========  =========  =========  ==========  ===========  ==========  ==========  ======
tt      1.08    -40      2.308      0.4118    329.3  5.023      2.033      1.729      0.949      4.047       12.82        0.6243      1.272e-25   pass
tt      1.08    0        2.336      0.4101    328.6  5          1.543      1.731      1.417      4.26        13.36        0.7293      1.467e-26   pass
tt      1.08    27       2.357      0.4095    327.4  4.571      1.624      1.594      1.721      4.498       13.72        0.8035      4.124e-27   pass
tt      1.08    85       2.399      0.4077    318.9  4.387      1.183      1.466      2.149      5.203       14.6         0.9721      2.39e-27    pass
tt      1.08    125      2.424      0.4062    310.9  4.115      0.4936     1.56       2.315      5.794       15.32        1.096       1.172e-26   pass
tt      1.14    -40      2.029      0.3582    348.5  4.703      0.6732     1.628      4.715      3.904       13.13        0.6585      4.809e-30   pass
tt      1.14    0        2.069      0.3596    346.7  4.557      0.7565     1.618      5.023      4.191       13.84        0.7681      1.59e-30    pass
tt      1.14    27       2.099      0.3606    344    4.774      0.4489     1.604      5.038      4.412       14.17        0.8431      7.487e-31   pass
tt      1.14    85       2.158      0.3631    335.1  4.39       0.06518    1.594      4.915      5.17        15.02        1.014       1.269e-30   pass
tt      1.14    125      2.197      0.3647    327.8  3.73       0.003726   1.474      4.859      5.742       15.69        1.136       1.076e-29   pass
tt      1.2     -40      1.811      0.317     367.4  4.026      0.4285     1.152      4.915      3.761       13.42        0.6932      1.276e-34   pass
tt      1.2     0        1.859      0.3198    363.4  4.362      0.2734     1.466      4.982      4.043       14.04        0.8057      8.734e-35   pass
tt      1.2     27       1.891      0.3228    362    3.811      0.2494     1.438      5.079      4.368       14.44        0.8844      6.321e-35   pass
tt      1.2     85       1.962      0.3274    351.9  3.755      0.179      1.262      5.285      5.153       15.4         1.056       6.48e-34    pass
tt      1.2     125      2.011      0.3307    342.6  3.71       0.6433     1.368      5.244      5.705       16.05        1.176       1.814e-32   pass
tt      1.26    -40      1.638      0.2841    384.1  3.646      0.4011     0.9159     2.813      3.637       13.86        0.7288      1.247e-38   pass
tt      1.26    0        1.688      0.2882    378.9  4.025      0.8749     1.141      3.253      4.04        14.68        0.8442      5.773e-38   pass
tt      1.26    27       1.724      0.2915    376    3.962      0.7162     1.153      3.568      4.398       15.1         0.924       1.096e-37   pass
tt      1.26    85       1.803      0.2986    367.1  3.517      0.8088     1.056      4.238      5.124       15.85        1.096       9.744e-37   pass
tt      1.26    125      1.858      0.3031    358.6  3.131      1.067      1.096      4.527      5.645       16.57        1.216       7.119e-35   pass
tt      1.32    -40      1.496      0.257     396.6  3.729      1.35       0.6829     0.5483     3.643       14.36        0.7637      6.97e-42    pass
tt      1.32    0        1.549      0.2628    395.8  3.357      1.128      0.4613     1.349      4.04        15.03        0.8833      1.341e-41   pass
tt      1.32    27       1.586      0.2666    391.8  3.441      1.04       0.514      1.85       4.388       15.53        0.9636      9.259e-41   pass
tt      1.32    85       1.67       0.2752    384.3  2.33       1.051      0.5344     2.942      5.084       16.28        1.137       1.334e-39   pass
tt      1.32    125      1.728      0.2805    374    2.279      1.157      0.6254     3.509      5.592       16.93        1.254       2.341e-37   pass
ss      1.08    -40      2.858      0.5189    312.4  5.707      7.646      1.023      1.199      4.633       12.23        0.5606      1.243e-21   pass
ss      1.08    0        2.91       0.5197    313.4  5.468      6.782      0.724      1.12       4.658       12.98        0.6476      1.975e-22   pass
ss      1.08    27       2.941      0.5197    312.4  5.339      6.71       0.5493     1.052      4.794       13.46        0.7118      6.595e-23   pass
ss      1.08    85       2.991      0.5173    307.2  5.078      5.096      0.5143     0.9668     5.244       14.26        0.8602      8.582e-24   pass
ss      1.08    125      3.011      0.5143    300.9  4.942      3.924      0.6835     0.934      5.751       14.6         0.9725      2.831e-24   pass
ss      1.14    -40      2.469      0.4428    333    5.081      4.644      1.236      0.426      4.335       12.45        0.5916      4.211e-26   pass
ss      1.14    0        2.534      0.4473    333.1  4.879      4.511      0.954      0.2811     4.419       13.22        0.6826      1.012e-26   pass
ss      1.14    27       2.575      0.4498    330.6  4.984      4.281      1.032      0.3047     4.597       13.82        0.7485      8.49e-27    pass
ss      1.14    85       2.649      0.4536    325.7  4.403      3.481      0.711      0.06972    5.155       14.61        0.9003      2.04e-27    pass
ss      1.14    125      2.687      0.4542    317.4  4.572      2.647      1.027      0.1236     5.715       15.08        1.014       2.697e-27   pass
ss      1.2     -40      2.17       0.3851    350.7  4.681      2.607      1.146      1.864      4.223       12.73        0.624       1.645e-30   pass
ss      1.2     0        2.244      0.3918    349.6  4.526      2.318      1.171      1.94       4.235       13.57        0.7181      9.549e-31   pass
ss      1.2     27       2.291      0.3963    348.1  4.511      2.344      1.114      1.886      4.42        14.02        0.7857      6.114e-31   pass
ss      1.2     85       2.378      0.4037    341.4  4.219      1.876      1.061      1.824      5.113       15.02        0.9414      1.15e-30    pass
ss      1.2     125      2.429      0.4069    333.3  4.263      1.401      1.154      1.741      5.675       15.43        1.055       2.416e-30   pass
ss      1.26    -40      1.942      0.3406    365.9  4.474      1.095      1.335      5.174      3.918       13.29        0.6559      2.433e-34   pass
ss      1.26    0        2.016      0.3483    364.5  4.474      1.578      1.182      5.354      4.178       13.82        0.7538      1.029e-34   pass
ss      1.26    27       2.064      0.3542    363.5  4.185      1.012      1.212      5.239      4.445       14.48        0.8245      2.468e-34   pass
ss      1.26    85       2.16       0.3638    356.4  4.089      0.9023     1.15       4.75       5.089       15.18        0.9813      3.726e-34   pass
ss      1.26    125      2.219      0.3689    348.6  3.85       0.5722     1.211      4.37       5.651       15.74        1.095       2.584e-33   pass
ss      1.32    -40      1.756      0.3058    382.3  4.057      0.2579     1.142      4.978      3.85        13.51        0.6897      1.56e-38    pass
ss      1.32    0        1.832      0.3146    381.2  3.557      0.7757     0.9751     5.699      4.062       14.07        0.7918      1.132e-38   pass
ss      1.32    27       1.88       0.3206    378.5  3.666      0.9199     0.9679     5.942      4.428       14.73        0.8632      7.043e-38   pass
ss      1.32    85       1.981      0.3317    372.1  3.291      1.018      0.7922     6.117      5.052       15.65        1.022       6.818e-37   pass
ss      1.32    125      2.044      0.3377    362.9  3.616      0.4439     1.117      5.849      5.639       16.21        1.135       1.29e-35    pass
ff      1.08    -40      1.852      0.3248    341.6  4.621      1.055      1.816      4.468      3.79        13.3         0.7099      2.309e-30   pass
ff      1.08    0        1.877      0.324     340    3.909      0.4554     1.452      4.522      4.146       14.05        0.8317      9.669e-31   pass
ff      1.08    27       1.897      0.3236    335.2  4.278      1.183      1.761      4.419      4.437       14.53        0.9149      1.385e-30   pass
ff      1.08    85       1.944      0.324     323.1  4.102      1.548      1.777      4.435      5.249       15.72        1.099       5.343e-29   pass
ff      1.08    125      1.978      0.3237    312.3  3.959      2.153      1.932      4.31       5.867       16.75        1.229       2.886e-26   pass
ff      1.14    -40      1.654      0.287     358    4.577      1.691      1.357      2.276      3.729       14.02        0.7472      5.63e-34    pass
ff      1.14    0        1.688      0.2885    356.2  3.984      1.458      1.159      2.549      4.124       14.64        0.8735      2.903e-34   pass
ff      1.14    27       1.713      0.2895    351.4  4.053      1.499      1.197      2.774      4.406       15.15        0.958       9.269e-34   pass
ff      1.14    85       1.772      0.292     337.9  3.941      2.019      1.37       3.184      5.244       16.1         1.141       7.014e-32   pass
ff      1.14    125      1.815      0.2945    329.6  3.17       2.131      1.262      3.429      5.769       17.3         1.269       1.359e-28   pass
ff      1.2     -40      1.496      0.2577    377.2  3.299      1.802      0.3487     0.0004966  3.67        14.33        0.7873      1.836e-38   pass
ff      1.2     0        1.536      0.2601    372    3.613      1.91       0.2934     0.5262     3.997       14.95        0.9142      3.989e-38   pass
ff      1.2     27       1.563      0.2623    368.3  3.209      1.849      0.3429     0.9128     4.419       15.39        1.001       1.303e-37   pass
ff      1.2     85       1.632      0.2667    354.8  3.224      2.128      0.412      1.8        5.105       16.43        1.183       5.728e-35   pass
ff      1.2     125      1.68       0.2703    344.9  2.691      2.384      0.5849     2.235      5.727       17.82        1.308       1.234e-30   pass
ff      1.26    -40      1.365      0.2328    389.4  4.058      2.446      1.041      1.941      3.568       14.7         0.8241      5.557e-42   pass
ff      1.26    0        1.407      0.2366    386.3  2.98       2.051      1.229      1.248      4.098       15.29        0.9564      1.336e-41   pass
ff      1.26    27       1.441      0.2396    383.4  2.837      1.752      1.234      0.7089     4.287       15.78        1.043       8.648e-41   pass
ff      1.26    85       1.513      0.246     369.8  2.706      2.437      0.6744     0.3624     5.109       16.96        1.224       3.017e-37   pass
ff      1.26    125      1.565      0.2498    358.3  2.453      2.741      0.4068     1.007      5.694       18.24        1.346       1.694e-32   pass
ff      1.32    -40      1.262      0.2137    408.6  2.86       2.285      3.23       3.404      3.586       14.86        0.8665      1.028e-46   pass
ff      1.32    0        1.301      0.218     403.7  2.428      2.262      3.163      2.663      4.344       15.65        1           3.582e-45   pass
ff      1.32    27       1.336      0.221     398.1  2.42       2.433      2.883      2.109      4.388       16.23        1.084       1.535e-43   pass
ff      1.32    85       1.414      0.2278    383.5  2.5        2.583      2.165      0.8927     5.043       17.4         1.263       2.41e-39    pass
ff      1.32    125      1.47       0.2332    374.1  1.613      2.726      1.732      0.1298     5.622       18.68        1.384       1.727e-34   pass
sf      1.08    -40      2.292      0.406     293.2  5.614      0.1681     2.313      0.5939     4.603       12.54        0.6194      8.691e-23   pass
sf      1.08    0        2.318      0.4034    291.2  5.579      0.1634     2.272      0.4122     4.822       13.1         0.7229      2.185e-23   pass
sf      1.08    27       2.338      0.4034    291.3  5.216      0.5183     2.13       0.2331     5.032       13.67        0.797       1.194e-23   pass
sf      1.08    85       2.379      0.4015    284.5  5.158      0.374      2.074      0.01216    5.734       14.44        0.9666      6.687e-24   pass
sf      1.08    125      2.404      0.3994    276.7  5.061      0.07388    2.089      0.1875     6.29        15.08        1.09        2.41e-23    pass
sf      1.14    -40      2.013      0.3521    310.7  5.566      1.173      2.266      1.521      4.388       12.87        0.6524      1.026e-26   pass
sf      1.14    0        2.052      0.3529    309.1  5.326      0.7071     2.014      2.032      4.656       13.57        0.759       4.855e-27   pass
sf      1.14    27       2.08       0.3544    307.7  4.904      0.7307     1.998      2.164      4.91        13.94        0.8354      2.873e-27   pass
sf      1.14    85       2.138      0.3571    301    4.652      0.5301     1.907      2.345      5.65        14.73        1.007       3.861e-27   pass
sf      1.14    125      2.177      0.358     293.4  4.55       0.9899     1.91       2.346      6.226       15.42        1.131       3.366e-26   pass
sf      1.2     -40      1.797      0.3108    328.8  4.882      1.012      1.74       4.858      4.259       13.22        0.686       8.508e-31   pass
sf      1.2     0        1.843      0.3141    327.6  4.656      0.6611     1.526      5.159      4.574       13.88        0.7968      6.288e-31   pass
sf      1.2     27       1.876      0.3166    325.1  4.271      0.8406     1.63       5.173      4.827       14.41        0.8752      1.279e-30   pass
sf      1.2     85       1.944      0.3213    316.4  4.395      0.729      1.522      4.984      5.634       15.25        1.047       8.08e-30    pass
sf      1.2     125      1.992      0.3242    308    4.39       1.355      1.787      4.671      6.172       15.89        1.17        1.464e-28   pass
sf      1.26    -40      1.622      0.2786    346.8  4.089      1.021      1.199      4.139      4.11        13.54        0.7207      7.484e-35   pass
sf      1.26    0        1.673      0.2828    341.5  4.442      1.367      1.421      4.557      4.518       14.18        0.8336      2.42e-34    pass
sf      1.26    27       1.709      0.2861    339.2  4.479      1.24       1.382      4.802      4.826       14.65        0.9138      6.011e-34   pass
sf      1.26    85       1.786      0.2926    330.8  4.199      1.428      1.492      5.033      5.569       15.58        1.087       1.393e-32   pass
sf      1.26    125      1.839      0.2973    324.7  3.581      1.226      1.331      5.141      6.059       16.43        1.208       7.907e-31   pass
sf      1.32    -40      1.483      0.2523    360.8  4.089      1.923      1.102      2.079      4.121       14.09        0.7542      7.347e-38   pass
sf      1.32    0        1.535      0.2577    358.6  3.759      1.362      0.8944     2.929      4.585       14.74        0.8732      2.306e-37   pass
sf      1.32    27       1.574      0.2611    354.1  3.591      1.554      1.083      3.343      4.77        15.13        0.9532      1.068e-36   pass
sf      1.32    85       1.655      0.2694    347.2  3.287      1.245      0.9056     4.154      5.46        16.04        1.126       4.424e-35   pass
sf      1.32    125      1.711      0.274     336.7  3.749      1.781      1.232      4.387      6.015       16.77        1.245       8.585e-33   pass
fs      1.08    -40      2.321      0.4169    367.5  4.721      3.015      1.259      3.954      3.637       12.99        0.6333      3.023e-29   pass
fs      1.08    0        2.359      0.4172    367.8  4.245      2.948      0.947      4.548      3.812       13.7         0.7387      3.122e-30   pass
fs      1.08    27       2.384      0.4172    365.1  4.166      2.675      0.9848     4.66       4.065       14.1         0.8124      9.93e-31    pass
fs      1.08    85       2.433      0.4163    354.1  3.864      2.05       1.076      4.693      4.767       15.06        0.9794      9.626e-31   pass
fs      1.08    125      2.459      0.4146    343.9  3.72       0.836      1.286      4.61       5.376       15.67        1.101       6.782e-30   pass
fs      1.14    -40      2.041      0.3628    386.6  4.174      2.237      1.006      5.62       3.539       13.36        0.6696      5.019e-34   pass
fs      1.14    0        2.09       0.3657    384.7  3.92       1.368      1.114      5.577      3.735       14.06        0.7782      1.169e-34   pass
fs      1.14    27       2.122      0.3677    382.1  3.756      1.092      1.175      5.552      4.003       14.52        0.8544      7.26e-35    pass
fs      1.14    85       2.186      0.3709    371.2  3.305      0.8135     1.092      5.556      4.759       15.36        1.023       1.464e-34   pass
fs      1.14    125      2.226      0.3723    360.3  3.377      0.1914     1.238      5.42       5.362       16.07        1.144       5.133e-33   pass
fs      1.2     -40      1.821      0.321     403.1  3.855      0.4361     1.128      3.608      3.41        13.81        0.7062      1.6e-38     pass
fs      1.2     0        1.875      0.3256    400.7  3.614      0.5211     1.06       3.929      3.722       14.46        0.8189      7.641e-39   pass
fs      1.2     27       1.912      0.329     399    3.351      0.7883     0.8045     4.241      3.976       14.83        0.8967      4.535e-39   pass
fs      1.2     85       1.987      0.3348    386.9  2.927      0.2496     0.9283     4.645      4.755       15.85        1.067       1.021e-37   pass
fs      1.2     125      2.037      0.3382    376.9  2.725      0.3005     1.043      4.808      5.317       16.44        1.185       4.136e-36   pass
fs      1.26    -40      1.645      0.288     420.2  3.059      0.1567     0.5542     1.316      3.432       14.43        0.7433      1.788e-42   pass
fs      1.26    0        1.701      0.2934    417.8  2.939      0.3213     0.2858     2.017      3.734       14.97        0.8595      1.023e-42   pass
fs      1.26    27       1.742      0.2975    414.3  2.7        0.1647     0.4664     2.419      3.924       15.44        0.9394      2.776e-42   pass
fs      1.26    85       1.824      0.3053    402.5  2.562      0.5191     0.5841     3.312      4.762       16.21        1.109       6.225e-41   pass
fs      1.26    125      1.88       0.3101    392.1  2.013      0.9071     0.7704     3.739      5.329       16.81        1.227       7.133e-39   pass
fs      1.32    -40      1.502      0.2607    434.6  2.611      0.4156     0.6076     0.7383     3.324       14.49        0.7797      3.636e-47   pass
fs      1.32    0        1.56       0.2672    430.5  2.882      0.6855     0.5827     0.09638    3.692       15.22        0.9007      2.157e-46   pass
fs      1.32    27       1.603      0.2717    427.4  2.563      0.6381     0.4763     0.6886     3.935       15.59        0.9807      5.35e-46    pass
fs      1.32    85       1.689      0.2805    416.1  2.378      0.8433     0.1786     1.9        4.795       16.6         1.151       1.3e-43     pass
fs      1.32    125      1.749      0.2867    406.7  1.773      1.092      0.01916    2.606      5.294       17.36        1.267       6.993e-41   pass
======  ======  =======  =========  ========  =====  =========  =========  =========  =========  ==========  ===========  ==========  ==========  ======

2. Commands
===========

Each point was made by the command below, from the project's root.

=======================  ======  ====================================================================================================================================================
Run                      CPU, s  Command
=======================  ======  ====================================================================================================================================================
``model_tt_1.08v_-40c``  138     ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.08 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.08v_-40c``
``model_tt_1.08v_0c``    139     ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.08 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.08v_0c``
``model_tt_1.08v_27c``   135     ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.08 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.08v_27c``
``model_tt_1.08v_85c``   128     ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.08 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.08v_85c``
``model_tt_1.08v_125c``  99      ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.08v_125c``
``model_tt_1.14v_-40c``  153     ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.14 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.14v_-40c``
``model_tt_1.14v_0c``    124     ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.14 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.14v_0c``
``model_tt_1.14v_27c``   138     ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.14 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.14v_27c``
``model_tt_1.14v_85c``   105     ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.14 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.14v_85c``
``model_tt_1.14v_125c``  113     ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.14 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.14v_125c``
``model_tt_1.2v_-40c``   150     ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.2 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.2v_-40c``
``model_tt_1.2v_0c``     153     ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.2 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.2v_0c``
``model_tt_1.2v_27c``    129     ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.2 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.2v_27c``
``model_tt_1.2v_85c``    112     ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.2 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.2v_85c``
``model_tt_1.2v_125c``   118     ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.2 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.2v_125c``
``model_tt_1.26v_-40c``  147     ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.26 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.26v_-40c``
``model_tt_1.26v_0c``    143     ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.26 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.26v_0c``
``model_tt_1.26v_27c``   105     ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.26 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.26v_27c``
``model_tt_1.26v_85c``   102     ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.26 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.26v_85c``
``model_tt_1.26v_125c``  122     ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.26 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.26v_125c``
``model_tt_1.32v_-40c``  151     ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.32 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.32v_-40c``
``model_tt_1.32v_0c``    123     ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.32 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.32v_0c``
``model_tt_1.32v_27c``   108     ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.32 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.32v_27c``
``model_tt_1.32v_85c``   131     ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.32 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.32v_85c``
``model_tt_1.32v_125c``  117     ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.32 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.32v_125c``
``model_ss_1.08v_-40c``  108     ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.08 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.08v_-40c``
``model_ss_1.08v_0c``    127     ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.08 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.08v_0c``
``model_ss_1.08v_27c``   110     ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.08 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.08v_27c``
``model_ss_1.08v_85c``   110     ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.08 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.08v_85c``
``model_ss_1.08v_125c``  99      ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.08v_125c``
``model_ss_1.14v_-40c``  101     ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.14 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.14v_-40c``
``model_ss_1.14v_0c``    127     ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.14 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.14v_0c``
``model_ss_1.14v_27c``   104     ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.14 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.14v_27c``
``model_ss_1.14v_85c``   88      ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.14 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.14v_85c``
``model_ss_1.14v_125c``  94      ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.14 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.14v_125c``
``model_ss_1.2v_-40c``   127     ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.2 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.2v_-40c``
``model_ss_1.2v_0c``     119     ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.2 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.2v_0c``
``model_ss_1.2v_27c``    122     ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.2 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.2v_27c``
``model_ss_1.2v_85c``    121     ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.2 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.2v_85c``
``model_ss_1.2v_125c``   101     ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.2 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.2v_125c``
``model_ss_1.26v_-40c``  123     ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.26 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.26v_-40c``
``model_ss_1.26v_0c``    140     ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.26 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.26v_0c``
``model_ss_1.26v_27c``   141     ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.26 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.26v_27c``
``model_ss_1.26v_85c``   120     ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.26 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.26v_85c``
``model_ss_1.26v_125c``  132     ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.26 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.26v_125c``
``model_ss_1.32v_-40c``  139     ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.32 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.32v_-40c``
``model_ss_1.32v_0c``    136     ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.32 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.32v_0c``
``model_ss_1.32v_27c``   138     ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.32 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.32v_27c``
``model_ss_1.32v_85c``   135     ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.32 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.32v_85c``
``model_ss_1.32v_125c``  146     ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.32 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.32v_125c``
``model_ff_1.08v_-40c``  153     ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.08 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.08v_-40c``
``model_ff_1.08v_0c``    137     ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.08 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.08v_0c``
``model_ff_1.08v_27c``   122     ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.08 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.08v_27c``
``model_ff_1.08v_85c``   177     ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.08 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.08v_85c``
``model_ff_1.08v_125c``  165     ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.08v_125c``
``model_ff_1.14v_-40c``  153     ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.14 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.14v_-40c``
``model_ff_1.14v_0c``    135     ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.14 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.14v_0c``
``model_ff_1.14v_27c``   141     ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.14 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.14v_27c``
``model_ff_1.14v_85c``   192     ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.14 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.14v_85c``
``model_ff_1.14v_125c``  158     ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.14 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.14v_125c``
``model_ff_1.2v_-40c``   190     ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.2 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.2v_-40c``
``model_ff_1.2v_0c``     183     ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.2 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.2v_0c``
``model_ff_1.2v_27c``    167     ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.2 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.2v_27c``
``model_ff_1.2v_85c``    175     ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.2 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.2v_85c``
``model_ff_1.2v_125c``   175     ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.2 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.2v_125c``
``model_ff_1.26v_-40c``  148     ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.26 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.26v_-40c``
``model_ff_1.26v_0c``    144     ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.26 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.26v_0c``
``model_ff_1.26v_27c``   139     ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.26 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.26v_27c``
``model_ff_1.26v_85c``   147     ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.26 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.26v_85c``
``model_ff_1.26v_125c``  121     ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.26 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.26v_125c``
``model_ff_1.32v_-40c``  161     ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.32 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.32v_-40c``
``model_ff_1.32v_0c``    144     ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.32 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.32v_0c``
``model_ff_1.32v_27c``   174     ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.32 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.32v_27c``
``model_ff_1.32v_85c``   154     ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.32 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.32v_85c``
``model_ff_1.32v_125c``  150     ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.32 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.32v_125c``
``model_sf_1.08v_-40c``  108     ``signoff sim signoff/forbit.toml model --corner sf --at vdd=1.08 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_sf_1.08v_-40c``
``model_sf_1.08v_0c``    133     ``signoff sim signoff/forbit.toml model --corner sf --at vdd=1.08 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_sf_1.08v_0c``
``model_sf_1.08v_27c``   139     ``signoff sim signoff/forbit.toml model --corner sf --at vdd=1.08 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_sf_1.08v_27c``
``model_sf_1.08v_85c``   116     ``signoff sim signoff/forbit.toml model --corner sf --at vdd=1.08 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_sf_1.08v_85c``
``model_sf_1.08v_125c``  108     ``signoff sim signoff/forbit.toml model --corner sf --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_sf_1.08v_125c``
``model_sf_1.14v_-40c``  129     ``signoff sim signoff/forbit.toml model --corner sf --at vdd=1.14 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_sf_1.14v_-40c``
``model_sf_1.14v_0c``    132     ``signoff sim signoff/forbit.toml model --corner sf --at vdd=1.14 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_sf_1.14v_0c``
``model_sf_1.14v_27c``   116     ``signoff sim signoff/forbit.toml model --corner sf --at vdd=1.14 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_sf_1.14v_27c``
``model_sf_1.14v_85c``   111     ``signoff sim signoff/forbit.toml model --corner sf --at vdd=1.14 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_sf_1.14v_85c``
``model_sf_1.14v_125c``  128     ``signoff sim signoff/forbit.toml model --corner sf --at vdd=1.14 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_sf_1.14v_125c``
``model_sf_1.2v_-40c``   146     ``signoff sim signoff/forbit.toml model --corner sf --at vdd=1.2 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_sf_1.2v_-40c``
``model_sf_1.2v_0c``     115     ``signoff sim signoff/forbit.toml model --corner sf --at vdd=1.2 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_sf_1.2v_0c``
``model_sf_1.2v_27c``    134     ``signoff sim signoff/forbit.toml model --corner sf --at vdd=1.2 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_sf_1.2v_27c``
``model_sf_1.2v_85c``    135     ``signoff sim signoff/forbit.toml model --corner sf --at vdd=1.2 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_sf_1.2v_85c``
``model_sf_1.2v_125c``   157     ``signoff sim signoff/forbit.toml model --corner sf --at vdd=1.2 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_sf_1.2v_125c``
``model_sf_1.26v_-40c``  162     ``signoff sim signoff/forbit.toml model --corner sf --at vdd=1.26 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_sf_1.26v_-40c``
``model_sf_1.26v_0c``    121     ``signoff sim signoff/forbit.toml model --corner sf --at vdd=1.26 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_sf_1.26v_0c``
``model_sf_1.26v_27c``   139     ``signoff sim signoff/forbit.toml model --corner sf --at vdd=1.26 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_sf_1.26v_27c``
``model_sf_1.26v_85c``   152     ``signoff sim signoff/forbit.toml model --corner sf --at vdd=1.26 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_sf_1.26v_85c``
``model_sf_1.26v_125c``  131     ``signoff sim signoff/forbit.toml model --corner sf --at vdd=1.26 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_sf_1.26v_125c``
``model_sf_1.32v_-40c``  139     ``signoff sim signoff/forbit.toml model --corner sf --at vdd=1.32 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_sf_1.32v_-40c``
``model_sf_1.32v_0c``    127     ``signoff sim signoff/forbit.toml model --corner sf --at vdd=1.32 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_sf_1.32v_0c``
``model_sf_1.32v_27c``   130     ``signoff sim signoff/forbit.toml model --corner sf --at vdd=1.32 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_sf_1.32v_27c``
``model_sf_1.32v_85c``   157     ``signoff sim signoff/forbit.toml model --corner sf --at vdd=1.32 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_sf_1.32v_85c``
``model_sf_1.32v_125c``  139     ``signoff sim signoff/forbit.toml model --corner sf --at vdd=1.32 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_sf_1.32v_125c``
``model_fs_1.08v_-40c``  146     ``signoff sim signoff/forbit.toml model --corner fs --at vdd=1.08 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_fs_1.08v_-40c``
``model_fs_1.08v_0c``    137     ``signoff sim signoff/forbit.toml model --corner fs --at vdd=1.08 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_fs_1.08v_0c``
``model_fs_1.08v_27c``   137     ``signoff sim signoff/forbit.toml model --corner fs --at vdd=1.08 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_fs_1.08v_27c``
``model_fs_1.08v_85c``   140     ``signoff sim signoff/forbit.toml model --corner fs --at vdd=1.08 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_fs_1.08v_85c``
``model_fs_1.08v_125c``  99      ``signoff sim signoff/forbit.toml model --corner fs --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_fs_1.08v_125c``
``model_fs_1.14v_-40c``  146     ``signoff sim signoff/forbit.toml model --corner fs --at vdd=1.14 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_fs_1.14v_-40c``
``model_fs_1.14v_0c``    121     ``signoff sim signoff/forbit.toml model --corner fs --at vdd=1.14 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_fs_1.14v_0c``
``model_fs_1.14v_27c``   126     ``signoff sim signoff/forbit.toml model --corner fs --at vdd=1.14 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_fs_1.14v_27c``
``model_fs_1.14v_85c``   117     ``signoff sim signoff/forbit.toml model --corner fs --at vdd=1.14 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_fs_1.14v_85c``
``model_fs_1.14v_125c``  118     ``signoff sim signoff/forbit.toml model --corner fs --at vdd=1.14 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_fs_1.14v_125c``
``model_fs_1.2v_-40c``   126     ``signoff sim signoff/forbit.toml model --corner fs --at vdd=1.2 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_fs_1.2v_-40c``
``model_fs_1.2v_0c``     129     ``signoff sim signoff/forbit.toml model --corner fs --at vdd=1.2 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_fs_1.2v_0c``
``model_fs_1.2v_27c``    136     ``signoff sim signoff/forbit.toml model --corner fs --at vdd=1.2 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_fs_1.2v_27c``
``model_fs_1.2v_85c``    153     ``signoff sim signoff/forbit.toml model --corner fs --at vdd=1.2 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_fs_1.2v_85c``
``model_fs_1.2v_125c``   120     ``signoff sim signoff/forbit.toml model --corner fs --at vdd=1.2 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_fs_1.2v_125c``
``model_fs_1.26v_-40c``  124     ``signoff sim signoff/forbit.toml model --corner fs --at vdd=1.26 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_fs_1.26v_-40c``
``model_fs_1.26v_0c``    105     ``signoff sim signoff/forbit.toml model --corner fs --at vdd=1.26 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_fs_1.26v_0c``
``model_fs_1.26v_27c``   94      ``signoff sim signoff/forbit.toml model --corner fs --at vdd=1.26 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_fs_1.26v_27c``
``model_fs_1.26v_85c``   94      ``signoff sim signoff/forbit.toml model --corner fs --at vdd=1.26 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_fs_1.26v_85c``
``model_fs_1.26v_125c``  118     ``signoff sim signoff/forbit.toml model --corner fs --at vdd=1.26 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_fs_1.26v_125c``
``model_fs_1.32v_-40c``  108     ``signoff sim signoff/forbit.toml model --corner fs --at vdd=1.32 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_fs_1.32v_-40c``
``model_fs_1.32v_0c``    89      ``signoff sim signoff/forbit.toml model --corner fs --at vdd=1.32 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_fs_1.32v_0c``
``model_fs_1.32v_27c``   84      ``signoff sim signoff/forbit.toml model --corner fs --at vdd=1.32 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_fs_1.32v_27c``
``model_fs_1.32v_85c``   87      ``signoff sim signoff/forbit.toml model --corner fs --at vdd=1.32 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_fs_1.32v_85c``
``model_fs_1.32v_125c``  128     ``signoff sim signoff/forbit.toml model --corner fs --at vdd=1.32 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_fs_1.32v_125c``
=======================  ======  ====================================================================================================================================================
