..  Written by python -m spinel.area; do not edit by hand.

=============  ==============  ================  ================  ===============  ===============
cell           pattern         row (um), shared  row (um), apart   area (um2),      area (um2),
                                                                   shared           apart
=============  ==============  ================  ================  ===============  ===============
1:4 mirror     dOOOORROOOOd    9.65              13.33             26.9             28.52          
pair           dAABBBBAAd      8.09              11.77             22.02            25.24          
=============  ==============  ================  ================  ===============  ===============
