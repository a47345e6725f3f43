* ------------------------------------------------------------------------------
* testmode_tester.spice: tester pins of the testmode bench
* ------------------------------------------------------------------------------
* Written by benches/testmode_tester.py.

Vtck tck 0 pwl(
+ 0u 0 106.05u 0 106.052u {vddl} 106.1u {vddl} 106.102u 0 106.15u 0 106.152u {vddl} 106.2u {vddl}
+ 106.202u 0 106.25u 0 106.252u {vddl} 106.3u {vddl} 106.302u 0 106.35u 0 106.352u {vddl} 106.4u {vddl}
+ 106.402u 0 106.45u 0 106.452u {vddl} 106.5u {vddl} 106.502u 0 106.55u 0 106.552u {vddl} 106.6u {vddl}
+ 106.602u 0 106.65u 0 106.652u {vddl} 106.7u {vddl} 106.702u 0 106.75u 0 106.752u {vddl} 106.8u {vddl}
+ 106.802u 0 106.85u 0 106.852u {vddl} 106.9u {vddl} 106.902u 0 106.95u 0 106.952u {vddl} 107u {vddl}
+ 107.002u 0 107.05u 0 107.052u {vddl} 107.1u {vddl} 107.102u 0 107.15u 0 107.152u {vddl} 107.2u {vddl}
+ 107.202u 0 107.25u 0 107.252u {vddl} 107.3u {vddl} 107.302u 0 107.35u 0 107.352u {vddl} 107.4u {vddl}
+ 107.402u 0 107.45u 0 107.452u {vddl} 107.5u {vddl} 107.502u 0 107.55u 0 107.552u {vddl} 107.6u {vddl}
+ 107.602u 0 107.65u 0 107.652u {vddl} 107.7u {vddl} 107.702u 0 107.75u 0 107.752u {vddl} 107.8u {vddl}
+ 107.802u 0 107.85u 0 107.852u {vddl} 107.9u {vddl} 107.902u 0 107.95u 0 107.952u {vddl} 108u {vddl}
+ 108.002u 0 108.05u 0 108.052u {vddl} 108.1u {vddl} 108.102u 0 108.15u 0 108.152u {vddl} 108.2u {vddl}
+ 108.202u 0 108.25u 0 108.252u {vddl} 108.3u {vddl} 108.302u 0 108.35u 0 108.352u {vddl} 108.4u {vddl}
+ 108.402u 0 108.45u 0 108.452u {vddl} 108.5u {vddl} 108.502u 0 108.55u 0 108.552u {vddl} 108.6u {vddl}
+ 108.602u 0 108.65u 0 108.652u {vddl} 108.7u {vddl} 108.702u 0 108.75u 0 108.752u {vddl} 108.8u {vddl}
+ 108.802u 0 108.85u 0 108.852u {vddl} 108.9u {vddl} 108.902u 0 156.05u 0 156.052u {vddl} 156.1u {vddl}
+ 156.102u 0 156.15u 0 156.152u {vddl} 156.2u {vddl} 156.202u 0 156.25u 0 156.252u {vddl} 156.3u {vddl}
+ 156.302u 0 156.35u 0 156.352u {vddl} 156.4u {vddl} 156.402u 0 156.45u 0 156.452u {vddl} 156.5u {vddl}
+ 156.502u 0 156.55u 0 156.552u {vddl} 156.6u {vddl} 156.602u 0 156.65u 0 156.652u {vddl} 156.7u {vddl}
+ 156.702u 0 156.75u 0 156.752u {vddl} 156.8u {vddl} 156.802u 0 156.85u 0 156.852u {vddl} 156.9u {vddl}
+ 156.902u 0 156.95u 0 156.952u {vddl} 157u {vddl} 157.002u 0 157.05u 0 157.052u {vddl} 157.1u {vddl}
+ 157.102u 0 157.15u 0 157.152u {vddl} 157.2u {vddl} 157.202u 0 157.25u 0 157.252u {vddl} 157.3u {vddl}
+ 157.302u 0 157.35u 0 157.352u {vddl} 157.4u {vddl} 157.402u 0 157.45u 0 157.452u {vddl} 157.5u {vddl}
+ 157.502u 0 157.55u 0 157.552u {vddl} 157.6u {vddl} 157.602u 0 157.65u 0 157.652u {vddl} 157.7u {vddl}
+ 157.702u 0 157.75u 0 157.752u {vddl} 157.8u {vddl} 157.802u 0 157.85u 0 157.852u {vddl} 157.9u {vddl}
+ 157.902u 0 157.95u 0 157.952u {vddl} 158u {vddl} 158.002u 0 158.05u 0 158.052u {vddl} 158.1u {vddl}
+ 158.102u 0 158.15u 0 158.152u {vddl} 158.2u {vddl} 158.202u 0 158.25u 0 158.252u {vddl} 158.3u {vddl}
+ 158.302u 0 158.35u 0 158.352u {vddl} 158.4u {vddl} 158.402u 0 158.45u 0 158.452u {vddl} 158.5u {vddl}
+ 158.502u 0 158.55u 0 158.552u {vddl} 158.6u {vddl} 158.602u 0 158.65u 0 158.652u {vddl} 158.7u {vddl}
+ 158.702u 0 158.75u 0 158.752u {vddl} 158.8u {vddl} 158.802u 0 158.85u 0 158.852u {vddl} 158.9u {vddl}
+ 158.902u 0 296.55u 0 296.552u {vddl} 296.6u {vddl} 296.602u 0 296.65u 0 296.652u {vddl} 296.7u {vddl}
+ 296.702u 0 306.05u 0 306.052u {vddl} 306.1u {vddl} 306.102u 0 306.15u 0 306.152u {vddl} 306.2u {vddl}
+ 306.202u 0 306.25u 0 306.252u {vddl} 306.3u {vddl} 306.302u 0 306.35u 0 306.352u {vddl} 306.4u {vddl}
+ 306.402u 0 306.45u 0 306.452u {vddl} 306.5u {vddl} 306.502u 0 306.55u 0 306.552u {vddl} 306.6u {vddl}
+ 306.602u 0 306.65u 0 306.652u {vddl} 306.7u {vddl} 306.702u 0 306.75u 0 306.752u {vddl} 306.8u {vddl}
+ 306.802u 0 306.85u 0 306.852u {vddl} 306.9u {vddl} 306.902u 0 306.95u 0 306.952u {vddl} 307u {vddl}
+ 307.002u 0 307.05u 0 307.052u {vddl} 307.1u {vddl} 307.102u 0 307.15u 0 307.152u {vddl} 307.2u {vddl}
+ 307.202u 0 307.25u 0 307.252u {vddl} 307.3u {vddl} 307.302u 0 307.35u 0 307.352u {vddl} 307.4u {vddl}
+ 307.402u 0 307.45u 0 307.452u {vddl} 307.5u {vddl} 307.502u 0 307.55u 0 307.552u {vddl} 307.6u {vddl}
+ 307.602u 0 307.65u 0 307.652u {vddl} 307.7u {vddl} 307.702u 0 307.75u 0 307.752u {vddl} 307.8u {vddl}
+ 307.802u 0 307.85u 0 307.852u {vddl} 307.9u {vddl} 307.902u 0 307.95u 0 307.952u {vddl} 308u {vddl}
+ 308.002u 0 308.05u 0 308.052u {vddl} 308.1u {vddl} 308.102u 0 308.15u 0 308.152u {vddl} 308.2u {vddl}
+ 308.202u 0 308.25u 0 308.252u {vddl} 308.3u {vddl} 308.302u 0 308.35u 0 308.352u {vddl} 308.4u {vddl}
+ 308.402u 0 308.45u 0 308.452u {vddl} 308.5u {vddl} 308.502u 0 308.55u 0 308.552u {vddl} 308.6u {vddl}
+ 308.602u 0 308.65u 0 308.652u {vddl} 308.7u {vddl} 308.702u 0 308.75u 0 308.752u {vddl} 308.8u {vddl}
+ 308.802u 0 308.85u 0 308.852u {vddl} 308.9u {vddl} 308.902u 0 446.55u 0 446.552u {vddl} 446.6u {vddl}
+ 446.602u 0 446.65u 0 446.652u {vddl} 446.7u {vddl} 446.702u 0 456.05u 0 456.052u {vddl} 456.1u {vddl}
+ 456.102u 0 456.15u 0 456.152u {vddl} 456.2u {vddl} 456.202u 0 456.25u 0 456.252u {vddl} 456.3u {vddl}
+ 456.302u 0 456.35u 0 456.352u {vddl} 456.4u {vddl} 456.402u 0 456.45u 0 456.452u {vddl} 456.5u {vddl}
+ 456.502u 0 456.55u 0 456.552u {vddl} 456.6u {vddl} 456.602u 0 456.65u 0 456.652u {vddl} 456.7u {vddl}
+ 456.702u 0 456.75u 0 456.752u {vddl} 456.8u {vddl} 456.802u 0 456.85u 0 456.852u {vddl} 456.9u {vddl}
+ 456.902u 0 456.95u 0 456.952u {vddl} 457u {vddl} 457.002u 0 457.05u 0 457.052u {vddl} 457.1u {vddl}
+ 457.102u 0 457.15u 0 457.152u {vddl} 457.2u {vddl} 457.202u 0 457.25u 0 457.252u {vddl} 457.3u {vddl}
+ 457.302u 0 457.35u 0 457.352u {vddl} 457.4u {vddl} 457.402u 0 457.45u 0 457.452u {vddl} 457.5u {vddl}
+ 457.502u 0 457.55u 0 457.552u {vddl} 457.6u {vddl} 457.602u 0 457.65u 0 457.652u {vddl} 457.7u {vddl}
+ 457.702u 0 457.75u 0 457.752u {vddl} 457.8u {vddl} 457.802u 0 457.85u 0 457.852u {vddl} 457.9u {vddl}
+ 457.902u 0 457.95u 0 457.952u {vddl} 458u {vddl} 458.002u 0 458.05u 0 458.052u {vddl} 458.1u {vddl}
+ 458.102u 0 458.15u 0 458.152u {vddl} 458.2u {vddl} 458.202u 0 458.25u 0 458.252u {vddl} 458.3u {vddl}
+ 458.302u 0 458.35u 0 458.352u {vddl} 458.4u {vddl} 458.402u 0 458.45u 0 458.452u {vddl} 458.5u {vddl}
+ 458.502u 0 458.55u 0 458.552u {vddl} 458.6u {vddl} 458.602u 0 458.65u 0 458.652u {vddl} 458.7u {vddl}
+ 458.702u 0 458.75u 0 458.752u {vddl} 458.8u {vddl} 458.802u 0 458.85u 0 458.852u {vddl} 458.9u {vddl}
+ 458.902u 0 596.55u 0 596.552u {vddl} 596.6u {vddl} 596.602u 0 596.65u 0 596.652u {vddl} 596.7u {vddl}
+ 596.702u 0 606.05u 0 606.052u {vddl} 606.1u {vddl} 606.102u 0 606.15u 0 606.152u {vddl} 606.2u {vddl}
+ 606.202u 0 606.25u 0 606.252u {vddl} 606.3u {vddl} 606.302u 0 606.35u 0 606.352u {vddl} 606.4u {vddl}
+ 606.402u 0 606.45u 0 606.452u {vddl} 606.5u {vddl} 606.502u 0 606.55u 0 606.552u {vddl} 606.6u {vddl}
+ 606.602u 0 606.65u 0 606.652u {vddl} 606.7u {vddl} 606.702u 0 606.75u 0 606.752u {vddl} 606.8u {vddl}
+ 606.802u 0 606.85u 0 606.852u {vddl} 606.9u {vddl} 606.902u 0 606.95u 0 606.952u {vddl} 607u {vddl}
+ 607.002u 0 607.05u 0 607.052u {vddl} 607.1u {vddl} 607.102u 0 607.15u 0 607.152u {vddl} 607.2u {vddl}
+ 607.202u 0 607.25u 0 607.252u {vddl} 607.3u {vddl} 607.302u 0 607.35u 0 607.352u {vddl} 607.4u {vddl}
+ 607.402u 0 607.45u 0 607.452u {vddl} 607.5u {vddl} 607.502u 0 607.55u 0 607.552u {vddl} 607.6u {vddl}
+ 607.602u 0 607.65u 0 607.652u {vddl} 607.7u {vddl} 607.702u 0 607.75u 0 607.752u {vddl} 607.8u {vddl}
+ 607.802u 0 607.85u 0 607.852u {vddl} 607.9u {vddl} 607.902u 0 607.95u 0 607.952u {vddl} 608u {vddl}
+ 608.002u 0 608.05u 0 608.052u {vddl} 608.1u {vddl} 608.102u 0 608.15u 0 608.152u {vddl} 608.2u {vddl}
+ 608.202u 0 608.25u 0 608.252u {vddl} 608.3u {vddl} 608.302u 0 608.35u 0 608.352u {vddl} 608.4u {vddl}
+ 608.402u 0 608.45u 0 608.452u {vddl} 608.5u {vddl} 608.502u 0 608.55u 0 608.552u {vddl} 608.6u {vddl}
+ 608.602u 0 608.65u 0 608.652u {vddl} 608.7u {vddl} 608.702u 0 608.75u 0 608.752u {vddl} 608.8u {vddl}
+ 608.802u 0 608.85u 0 608.852u {vddl} 608.9u {vddl} 608.902u 0 746.55u 0 746.552u {vddl} 746.6u {vddl}
+ 746.602u 0 746.65u 0 746.652u {vddl} 746.7u {vddl} 746.702u 0 756.05u 0 756.052u {vddl} 756.1u {vddl}
+ 756.102u 0 756.15u 0 756.152u {vddl} 756.2u {vddl} 756.202u 0 756.25u 0 756.252u {vddl} 756.3u {vddl}
+ 756.302u 0 756.35u 0 756.352u {vddl} 756.4u {vddl} 756.402u 0 756.45u 0 756.452u {vddl} 756.5u {vddl}
+ 756.502u 0 756.55u 0 756.552u {vddl} 756.6u {vddl} 756.602u 0 756.65u 0 756.652u {vddl} 756.7u {vddl}
+ 756.702u 0 756.75u 0 756.752u {vddl} 756.8u {vddl} 756.802u 0 756.85u 0 756.852u {vddl} 756.9u {vddl}
+ 756.902u 0 756.95u 0 756.952u {vddl} 757u {vddl} 757.002u 0 757.05u 0 757.052u {vddl} 757.1u {vddl}
+ 757.102u 0 757.15u 0 757.152u {vddl} 757.2u {vddl} 757.202u 0 757.25u 0 757.252u {vddl} 757.3u {vddl}
+ 757.302u 0 757.35u 0 757.352u {vddl} 757.4u {vddl} 757.402u 0 757.45u 0 757.452u {vddl} 757.5u {vddl}
+ 757.502u 0 757.55u 0 757.552u {vddl} 757.6u {vddl} 757.602u 0 757.65u 0 757.652u {vddl} 757.7u {vddl}
+ 757.702u 0 757.75u 0 757.752u {vddl} 757.8u {vddl} 757.802u 0 757.85u 0 757.852u {vddl} 757.9u {vddl}
+ 757.902u 0 757.95u 0 757.952u {vddl} 758u {vddl} 758.002u 0 758.05u 0 758.052u {vddl} 758.1u {vddl}
+ 758.102u 0 758.15u 0 758.152u {vddl} 758.2u {vddl} 758.202u 0 758.25u 0 758.252u {vddl} 758.3u {vddl}
+ 758.302u 0 758.35u 0 758.352u {vddl} 758.4u {vddl} 758.402u 0 758.45u 0 758.452u {vddl} 758.5u {vddl}
+ 758.502u 0 758.55u 0 758.552u {vddl} 758.6u {vddl} 758.602u 0 758.65u 0 758.652u {vddl} 758.7u {vddl}
+ 758.702u 0 758.75u 0 758.752u {vddl} 758.8u {vddl} 758.802u 0 758.85u 0 758.852u {vddl} 758.9u {vddl}
+ 758.902u 0 806.05u 0 806.052u {vddl} 806.1u {vddl} 806.102u 0 806.15u 0 806.152u {vddl} 806.2u {vddl}
+ 806.202u 0 806.25u 0 806.252u {vddl} 806.3u {vddl} 806.302u 0 806.35u 0 806.352u {vddl} 806.4u {vddl}
+ 806.402u 0 806.45u 0 806.452u {vddl} 806.5u {vddl} 806.502u 0 806.55u 0 806.552u {vddl} 806.6u {vddl}
+ 806.602u 0 806.65u 0 806.652u {vddl} 806.7u {vddl} 806.702u 0 806.75u 0 806.752u {vddl} 806.8u {vddl}
+ 806.802u 0 806.85u 0 806.852u {vddl} 806.9u {vddl} 806.902u 0 806.95u 0 806.952u {vddl} 807u {vddl}
+ 807.002u 0 807.05u 0 807.052u {vddl} 807.1u {vddl} 807.102u 0 807.15u 0 807.152u {vddl} 807.2u {vddl}
+ 807.202u 0 807.25u 0 807.252u {vddl} 807.3u {vddl} 807.302u 0 807.35u 0 807.352u {vddl} 807.4u {vddl}
+ 807.402u 0 807.45u 0 807.452u {vddl} 807.5u {vddl} 807.502u 0 807.55u 0 807.552u {vddl} 807.6u {vddl}
+ 807.602u 0 807.65u 0 807.652u {vddl} 807.7u {vddl} 807.702u 0 807.75u 0 807.752u {vddl} 807.8u {vddl}
+ 807.802u 0 807.85u 0 807.852u {vddl} 807.9u {vddl} 807.902u 0 807.95u 0 807.952u {vddl} 808u {vddl}
+ 808.002u 0 808.05u 0 808.052u {vddl} 808.1u {vddl} 808.102u 0 808.15u 0 808.152u {vddl} 808.2u {vddl}
+ 808.202u 0 808.25u 0 808.252u {vddl} 808.3u {vddl} 808.302u 0 808.35u 0 808.352u {vddl} 808.4u {vddl}
+ 808.402u 0 808.45u 0 808.452u {vddl} 808.455u {vddl} 808.457u 0 808.46u 0 808.462u {vddl} 808.465u {vddl}
+ 808.467u 0 808.47u 0 808.472u {vddl} 808.475u {vddl} 808.477u 0 808.48u 0 808.482u {vddl} 808.485u {vddl}
+ 808.487u 0 808.49u 0 808.492u {vddl} 808.495u {vddl} 808.497u 0 896.55u 0 896.552u {vddl} 896.6u {vddl}
+ 896.602u 0 896.65u 0 896.652u {vddl} 896.7u {vddl} 896.702u 0 896.75u 0 896.752u {vddl} 896.8u {vddl}
+ 896.802u 0 896.85u 0 896.852u {vddl} 896.9u {vddl} 896.902u 0 896.95u 0 896.952u {vddl} 897u {vddl}
+ 897.002u 0 897.05u 0 897.052u {vddl} 897.1u {vddl} 897.102u 0 897.15u 0 897.152u {vddl} 897.2u {vddl}
+ 897.202u 0 897.25u 0 897.252u {vddl} 897.3u {vddl} 897.302u 0 897.35u 0 897.352u {vddl} 897.4u {vddl}
+ 897.402u 0 897.45u 0 897.452u {vddl} 897.5u {vddl} 897.502u 0 897.55u 0 897.552u {vddl} 897.6u {vddl}
+ 897.602u 0 897.65u 0 897.652u {vddl} 897.7u {vddl} 897.702u 0 897.75u 0 897.752u {vddl} 897.8u {vddl}
+ 897.802u 0 897.85u 0 897.852u {vddl} 897.9u {vddl} 897.902u 0 897.95u 0 897.952u {vddl} 898u {vddl}
+ 898.002u 0 898.05u 0 898.052u {vddl} 898.1u {vddl} 898.102u 0 898.15u 0 898.152u {vddl} 898.2u {vddl}
+ 898.202u 0 898.25u 0 898.252u {vddl} 898.3u {vddl} 898.302u 0 898.35u 0 898.352u {vddl} 898.4u {vddl}
+ 898.402u 0 898.45u 0 898.452u {vddl} 898.5u {vddl} 898.502u 0 898.55u 0 898.552u {vddl} 898.6u {vddl}
+ 898.602u 0 898.65u 0 898.652u {vddl} 898.7u {vddl} 898.702u 0 898.75u 0 898.752u {vddl} 898.8u {vddl}
+ 898.802u 0 898.85u 0 898.852u {vddl} 898.9u {vddl} 898.902u 0 898.95u 0 898.952u {vddl} 899u {vddl}
+ 899.002u 0 899.05u 0 899.052u {vddl} 899.1u {vddl} 899.102u 0 899.15u 0 899.152u {vddl} 899.2u {vddl}
+ 899.202u 0 899.25u 0 899.252u {vddl} 899.3u {vddl} 899.302u 0 899.35u 0 899.352u {vddl} 899.4u {vddl}
+ 899.402u 0 906.05u 0 906.052u {vddl} 906.1u {vddl} 906.102u 0 906.15u 0 906.152u {vddl} 906.2u {vddl}
+ 906.202u 0 906.25u 0 906.252u {vddl} 906.3u {vddl} 906.302u 0 906.35u 0 906.352u {vddl} 906.4u {vddl}
+ 906.402u 0 906.45u 0 906.452u {vddl} 906.5u {vddl} 906.502u 0 906.55u 0 906.552u {vddl} 906.6u {vddl}
+ 906.602u 0 906.65u 0 906.652u {vddl} 906.7u {vddl} 906.702u 0 906.75u 0 906.752u {vddl} 906.8u {vddl}
+ 906.802u 0 906.85u 0 906.852u {vddl} 906.9u {vddl} 906.902u 0 906.95u 0 906.952u {vddl} 907u {vddl}
+ 907.002u 0 907.05u 0 907.052u {vddl} 907.1u {vddl} 907.102u 0 907.15u 0 907.152u {vddl} 907.2u {vddl}
+ 907.202u 0 907.25u 0 907.252u {vddl} 907.3u {vddl} 907.302u 0 907.35u 0 907.352u {vddl} 907.4u {vddl}
+ 907.402u 0 907.45u 0 907.452u {vddl} 907.5u {vddl} 907.502u 0 907.55u 0 907.552u {vddl} 907.6u {vddl}
+ 907.602u 0 907.65u 0 907.652u {vddl} 907.7u {vddl} 907.702u 0 907.75u 0 907.752u {vddl} 907.8u {vddl}
+ 907.802u 0 907.85u 0 907.852u {vddl} 907.9u {vddl} 907.902u 0 907.95u 0 907.952u {vddl} 908u {vddl}
+ 908.002u 0 908.05u 0 908.052u {vddl} 908.1u {vddl} 908.102u 0 908.15u 0 908.152u {vddl} 908.2u {vddl}
+ 908.202u 0 908.25u 0 908.252u {vddl} 908.3u {vddl} 908.302u 0 908.35u 0 908.352u {vddl} 908.4u {vddl}
+ 908.402u 0 908.45u 0 908.452u {vddl} 908.5u {vddl} 908.502u 0 908.55u 0 908.552u {vddl} 908.6u {vddl}
+ 908.602u 0 908.65u 0 908.652u {vddl} 908.7u {vddl} 908.702u 0 908.75u 0 908.752u {vddl} 908.8u {vddl}
+ 908.802u 0 908.85u 0 908.852u {vddl} 908.9u {vddl} 908.902u 0 908.95u 0 908.952u {vddl} 909u {vddl}
+ 909.002u 0 909.05u 0 909.052u {vddl} 909.1u {vddl} 909.102u 0 909.15u 0 909.152u {vddl} 909.2u {vddl}
+ 909.202u 0 909.25u 0 909.252u {vddl} 909.3u {vddl} 909.302u 0 909.35u 0 909.352u {vddl} 909.4u {vddl}
+ 909.402u 0 909.45u 0 909.452u {vddl} 909.5u {vddl} 909.502u 0 909.55u 0 909.552u {vddl} 909.6u {vddl}
+ 909.602u 0 909.65u 0 909.652u {vddl} 909.7u {vddl} 909.702u 0 956.05u 0 956.052u {vddl} 956.1u {vddl}
+ 956.102u 0 956.15u 0 956.152u {vddl} 956.2u {vddl} 956.202u 0 956.25u 0 956.252u {vddl} 956.3u {vddl}
+ 956.302u 0 956.35u 0 956.352u {vddl} 956.4u {vddl} 956.402u 0 956.45u 0 956.452u {vddl} 956.5u {vddl}
+ 956.502u 0 956.55u 0 956.552u {vddl} 956.6u {vddl} 956.602u 0 956.65u 0 956.652u {vddl} 956.7u {vddl}
+ 956.702u 0 956.75u 0 956.752u {vddl} 956.8u {vddl} 956.802u 0 956.85u 0 956.852u {vddl} 956.9u {vddl}
+ 956.902u 0 956.95u 0 956.952u {vddl} 957u {vddl} 957.002u 0 957.05u 0 957.052u {vddl} 957.1u {vddl}
+ 957.102u 0 957.15u 0 957.152u {vddl} 957.2u {vddl} 957.202u 0 957.25u 0 957.252u {vddl} 957.3u {vddl}
+ 957.302u 0 957.35u 0 957.352u {vddl} 957.4u {vddl} 957.402u 0 957.45u 0 957.452u {vddl} 957.5u {vddl}
+ 957.502u 0 957.55u 0 957.552u {vddl} 957.6u {vddl} 957.602u 0 957.65u 0 957.652u {vddl} 957.7u {vddl}
+ 957.702u 0 957.75u 0 957.752u {vddl} 957.8u {vddl} 957.802u 0 957.85u 0 957.852u {vddl} 957.9u {vddl}
+ 957.902u 0 957.95u 0 957.952u {vddl} 958u {vddl} 958.002u 0 958.05u 0 958.052u {vddl} 958.1u {vddl}
+ 958.102u 0 958.15u 0 958.152u {vddl} 958.2u {vddl} 958.202u 0 958.25u 0 958.252u {vddl} 958.3u {vddl}
+ 958.302u 0 958.35u 0 958.352u {vddl} 958.4u {vddl} 958.402u 0 958.45u 0 958.452u {vddl} 958.5u {vddl}
+ 958.502u 0 958.55u 0 958.552u {vddl} 958.6u {vddl} 958.602u 0 958.65u 0 958.652u {vddl} 958.7u {vddl}
+ 958.702u 0 958.75u 0 958.752u {vddl} 958.8u {vddl} 958.802u 0 958.85u 0 958.852u {vddl} 958.9u {vddl}
+ 958.902u 0 1050u 0
+ ) r=0

Vtdi tdi 0 pwl(
+ 0u 0 106.2u 0 106.202u {vddl} 106.3u {vddl} 106.302u 0 106.5u 0 106.502u {vddl} 106.6u {vddl}
+ 106.602u 0 106.7u 0 106.702u {vddl} 106.8u {vddl} 106.802u 0 107u 0 107.002u {vddl} 107.4u {vddl}
+ 107.402u 0 108.2u 0 108.202u {vddl} 108.3u {vddl} 108.302u 0 156u 0 156.002u {vddl} 156.1u {vddl}
+ 156.102u 0 156.2u 0 156.202u {vddl} 156.3u {vddl} 156.302u 0 156.5u 0 156.502u {vddl} 156.6u {vddl}
+ 156.602u 0 156.7u 0 156.702u {vddl} 156.8u {vddl} 156.802u 0 157u 0 157.002u {vddl} 157.4u {vddl}
+ 157.402u 0 158.3u 0 158.302u {vddl} 158.4u {vddl} 158.402u 0 306u 0 306.002u {vddl} 306.1u {vddl}
+ 306.102u 0 306.2u 0 306.202u {vddl} 306.3u {vddl} 306.302u 0 306.5u 0 306.502u {vddl} 306.6u {vddl}
+ 306.602u 0 306.7u 0 306.702u {vddl} 306.8u {vddl} 306.802u 0 307u 0 307.002u {vddl} 307.4u {vddl}
+ 307.402u 0 308.2u 0 308.202u {vddl} 308.3u {vddl} 308.302u 0 456u 0 456.002u {vddl} 456.1u {vddl}
+ 456.102u 0 456.2u 0 456.202u {vddl} 456.3u {vddl} 456.302u 0 456.5u 0 456.502u {vddl} 456.6u {vddl}
+ 456.602u 0 456.7u 0 456.702u {vddl} 456.8u {vddl} 456.802u 0 457u 0 457.002u {vddl} 457.4u {vddl}
+ 457.402u 0 458.2u 0 458.202u {vddl} 458.4u {vddl} 458.402u 0 606u 0 606.002u {vddl} 606.1u {vddl}
+ 606.102u 0 606.2u 0 606.202u {vddl} 606.3u {vddl} 606.302u 0 606.5u 0 606.502u {vddl} 606.6u {vddl}
+ 606.602u 0 606.7u 0 606.702u {vddl} 606.8u {vddl} 606.802u 0 607u 0 607.002u {vddl} 607.4u {vddl}
+ 607.402u 0 608.1u 0 608.102u {vddl} 608.2u {vddl} 608.202u 0 756u 0 756.002u {vddl} 756.1u {vddl}
+ 756.102u 0 756.2u 0 756.202u {vddl} 756.3u {vddl} 756.302u 0 756.5u 0 756.502u {vddl} 756.6u {vddl}
+ 756.602u 0 756.7u 0 756.702u {vddl} 756.8u {vddl} 756.802u 0 757u 0 757.002u {vddl} 757.4u {vddl}
+ 757.402u 0 758.3u 0 758.302u {vddl} 758.4u {vddl} 758.402u 0 806u 0 806.002u {vddl} 806.1u {vddl}
+ 806.102u 0 806.2u 0 806.202u {vddl} 806.3u {vddl} 806.302u 0 806.5u 0 806.502u {vddl} 806.6u {vddl}
+ 806.602u 0 806.7u 0 806.702u {vddl} 806.8u {vddl} 806.802u 0 807u 0 807.002u {vddl} 807.4u {vddl}
+ 807.402u 0 808.2u 0 808.202u {vddl} 808.3u {vddl} 808.302u 0 896.5u 0 896.502u {vddl} 896.6u {vddl}
+ 896.602u 0 896.7u 0 896.702u {vddl} 896.8u {vddl} 896.802u 0 897u 0 897.002u {vddl} 897.1u {vddl}
+ 897.102u 0 897.2u 0 897.202u {vddl} 897.3u {vddl} 897.302u 0 897.5u 0 897.502u {vddl} 897.9u {vddl}
+ 897.902u 0 898.7u 0 898.702u {vddl} 898.9u {vddl} 898.902u 0 906u 0 906.002u {vddl} 906.9u {vddl}
+ 906.902u 0 907u 0 907.002u {vddl} 907.1u {vddl} 907.102u 0 907.3u 0 907.302u {vddl} 907.4u {vddl}
+ 907.402u 0 907.5u 0 907.502u {vddl} 907.6u {vddl} 907.602u 0 907.8u 0 907.802u {vddl} 908.2u {vddl}
+ 908.202u 0 909.1u 0 909.102u {vddl} 909.2u {vddl} 909.202u 0 956u 0 956.002u {vddl} 956.1u {vddl}
+ 956.102u 0 956.2u 0 956.202u {vddl} 956.3u {vddl} 956.302u 0 956.5u 0 956.502u {vddl} 956.6u {vddl}
+ 956.602u 0 956.7u 0 956.702u {vddl} 956.8u {vddl} 956.802u 0 957u 0 957.002u {vddl} 957.4u {vddl}
+ 957.402u 0 958.3u 0 958.302u {vddl} 958.4u {vddl} 958.402u 0 1050u 0
+ ) r=0

Vten ten 0 pwl(
+ 0u 0 106u 0 106.002u {vddl} 108.4u {vddl} 108.402u 0 156u 0 156.002u {vddl} 158.4u {vddl}
+ 158.402u 0 296.5u 0 296.502u {vddl} 296.6u {vddl} 296.602u 0 306u 0 306.002u {vddl} 308.4u {vddl}
+ 308.402u 0 446.5u 0 446.502u {vddl} 446.6u {vddl} 446.602u 0 456u 0 456.002u {vddl} 458.4u {vddl}
+ 458.402u 0 596.5u 0 596.502u {vddl} 596.6u {vddl} 596.602u 0 606u 0 606.002u {vddl} 608.4u {vddl}
+ 608.402u 0 746.5u 0 746.502u {vddl} 746.6u {vddl} 746.602u 0 756u 0 756.002u {vddl} 758.4u {vddl}
+ 758.402u 0 806u 0 806.002u {vddl} 808.4u {vddl} 808.402u 0 896.5u 0 896.502u {vddl} 898.9u {vddl}
+ 898.902u 0 906u 0 906.002u {vddl} 909.2u {vddl} 909.202u 0 956u 0 956.002u {vddl} 958.4u {vddl}
+ 958.402u 0 1050u 0
+ ) r=0

Vrst_n rst_n 0 pwl(
+ 0u 0 0.2u 0 0.202u {vddl} 0.3u {vddl} 0.302u 0 2u 0 2.002u {vddl} 897.525u {vddl}
+ 897.527u 0 897.725u 0 897.727u {vddl} 950u {vddl} 950.002u 0 1050u 0
+ ) r=0
