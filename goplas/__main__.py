from goplas.cli import main

raise SystemExit(main())
